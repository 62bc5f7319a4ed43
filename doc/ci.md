# CI time

`.ci/run` runs on a clean clone with an empty HOME. It times each stage by wall clock and by the
CPU of every process it waited for, and stops if the whole run passes 100 CPU-minutes. Inside the
test stage, `make test` times each of its steps the same way (`tools/step`), prints them again at
its end as a list, and prints beside them the wall seconds that `signoff run` gives each of its
checks (from `build/signoff/swidri/report.json`). A CI log therefore shows where the minutes go.

The runner may have two cores, and CI must end within 60 minutes there. The aim of the CI budget
work (DR24) was at most 75 CPU-minutes on eight cores and at most 45 minutes under
`taskset -c 0,1`, so that the study's drivers, benches and sweep check have 25 CPU-minutes left.

## Runs

Each run is `env -i PATH PDK_ROOT FLOW_HOME PYTHON_EXE bash .ci/run` on a clean clone of the named
commit. Stage figures are wall seconds / CPU seconds.

| run | setup | build | sizing | lib | block | pitch | test | total |
|---|---|---|---|---|---|---|---|---|
| 7ce53e0, 8 cores | 13 / 13 | 146 / 543 | 45 / 177 | 237 / 1642 | 44 / 74 | 3 / 4 | 921 / 3349 | 23 min 30 s / 96.7 CPU-min |
| c09fe78, 8 cores (1) | 13 / 13 | 52 / 314 | 20 / 80 | 228 / 1573 | 45 / 74 | 2 / 3 | 829 / 2799 | 19 min 48 s / 80.9 CPU-min |
| 9c5f330, 8 cores | 17 / 16 | 72 / 390 | 27 / 110 | 250 / 1756 | 51 / 83 | 3 / 3 | 826 / 3039 | 20 min 44 s / 90.0 CPU-min |
| 9c5f330, 2 cores (`taskset -c 0,1`) | 14 / 14 | 181 / 336 | 70 / 131 | 1054 / 2099 | 71 / 92 | 4 / 4 | 1709 / 3241 | 51 min 43 s / 98.6 CPU-min |
| 38f8c29, 8 cores, drivers in `signoff/swidri.toml` | 16 / 15 | 87 / 483 | 29 / 122 | 270 / 1875 | 43 / 76 | 3 / 3 | 1288 / 4336 | 28 min 56 s / 115.2 CPU-min, over |
| c791eaf, 8 cores | 13 / 13 | 63 / 375 | 22 / 85 | 245 / 1724 | 48 / 85 | 3 / 4 | 955 / 3323 | 22 min 28 s / 93.5 CPU-min |
| c791eaf, 2 cores (`taskset -c 0,1`) | 15 / 14 | 184 / 352 | 52 / 95 | 865 / 1722 | 56 / 73 | 3 / 3 | 1558 / 2977 | 45 min 33 s / 87.3 CPU-min |

(1) Scratch ngspice runs of the lib-between trials below shared the machine with this run for
about ten minutes of its test stage.

The CPU seconds of one and the same stage differ from run to run by more than most of the changes
below. The lib stage, whose decks did not change, took 1642, 1573 and 1756 CPU seconds in the three
8-core runs, and pytest 130, 119 and 173. The machine is a virtual one that shares its host, and
its speed moves with the host's load. The moves of each change below were measured on one build,
old decks against new, and the whole runs are also compared against the lib stage: apart from lib, the run of 7ce53e0 spent 2.53 times lib's CPU, and that of 9c5f330 2.07
times. At the speed of the 7ce53e0 run (lib 1642 s), 9c5f330 would have taken about 84
CPU-minutes.

Steps of the test stage (wall seconds / CPU seconds):

| run | pytest | lib-between | liberty-check | block-check | sizing-cases | pitch-deck | signoff run |
|---|---|---|---|---|---|---|---|
| 7ce53e0, 8 cores | 100 / 130 | 162 / 951 | 91 / 661 | 4 / 5 | 0 / 0 | 4 / 5 | 545 / 1558 |
| c09fe78, 8 cores | 92 / 119 | 159 / 958 | 42 / 307 | 2 / 2 | 0 / 0 | 2 / 3 | 527 / 1389 |
| 9c5f330, 8 cores | 131 / 173 | 152 / 952 | 55 / 406 | 2 / 2 | 0 / 0 | 3 / 4 | 476 / 1479 |
| 9c5f330, 2 cores | 147 / 166 | 520 / 1030 | 195 / 384 | 2 / 2 | 0 / 0 | 3 / 3 | 832 / 1643 |
| 38f8c29, 8 cores | 119 / 155 | 171 / 1056 | 58 / 421 | 2 / 3 | 0 / 0 | 3 / 3 | 920 / 2657 |
| c791eaf, 8 cores | 118 / 147 | 159 / 970 | 52 / 380 | 2 / 3 | 0 / 0 | 3 / 4 | 595 / 1758 |
| c791eaf, 2 cores | 113 / 129 | 444 / 882 | 188 / 373 | 2 / 2 | 0 / 0 | 2 / 2 | 785 / 1557 |

From c791eaf on, `make test` also runs `make driver-signoff` before signoff, 7 s and 17 CPU
seconds on 8 cores and 10 s and 16 CPU seconds on 2. `sizing-cases` and `pitch-deck` cost nothing in the test stage because the sizing and pitch stages
made them already. The seconds that signoff gave its checks (wall, as it prints them):

| run | drc | abutment | lvs | pex | routed | logic | arcs | faults | the rest |
|---|---|---|---|---|---|---|---|---|---|
| 7ce53e0, 8 cores | 10 | 17 | 4 | 4 | 11 | 71 | 67 | 474 | 4 |
| c09fe78, 8 cores | 6 | 10 | 2 | 2 | 8 | 63 | 56 | 462 | 4 |
| 9c5f330, 8 cores | 11 | 22 | 4 | 4 | 12 | 79 | 73 | 395 | 7 |
| 9c5f330, 2 cores | 20 | 29 | 8 | 8 | 36 | 256 | 272 | 559 | 4 |
| 38f8c29, 8 cores | 8 | 14 | 3 | 3 | 10 | 133 | 80 | 786 | 8 |
| c791eaf, 8 cores | 9 | 15 | 4 | 4 | 11 | 90 | 73 | 505 | 7 |
| c791eaf, 2 cores | 32 | 26 | 9 | 9 | 30 | 245 | 261 | 523 | 4 |

## What was changed, and what each change moved

Nothing was dropped or narrowed: every check runs on every landing, on the same cells, points,
corners and faults. The Liberty decks of `make lib` are untouched, and `lib/` is the same file as
before. Each change below was tried against the run it replaces, on the same build, and kept only
where no figure moved by more than a tenth of its limit.

| change | CPU before / after | largest move | limit, and a tenth of it |
|---|---|---|---|
| `benches/efforts/fanout.sp` and `pin_charge.sp`: ngspice may step up to 4 ps instead of the 2 ps print step | build stage 543 / 314 s (`make efforts` in scratch runs: 422 s with the old benches, six extractions included, and 251 s with the new) | 16 printed figures of `benches/efforts/sg13g2_tt.yaml` changed, each by one printed digit: delays by 0.1 ps, p by 0.002 (swd_inv_2, 0.468 to 0.470), C_in by 0.01 fF, g by hand by 0.01, the g ratio by 0.01 (swd_inv_4, 1.00 to 1.01) | the g ratio's 30 %, a tenth 3 %; the delays and g feed the sizing cases, judged at 10 %, a tenth 1 % |
| `benches/sizing/case.sp`: the same 4 ps | sizing stage 177 / 80 s | case delays by at most 0.2 ps (chain_1p after fall, 236.8 to 237.0 ps), ratios by at most 0.001, with the new efforts; 20 of 20 cases still within 10 % | 10 % of the engine's delay, a tenth 1 % |
| `make liberty-check`: ngspice may step up to 1 ps instead of a fixed 0.5 ps | 661 / 307 s | 120 disable points and 12 off-state capacitances at each corner: turn-off time 0.071 ps (tt) and 0.061 ps (ss), hand-over delay 0.022 ps, capacitance 0.0009 % | 5 % or 2 ps, a tenth 0.5 % or 0.2 ps; capacitance 5 %, a tenth 0.5 % |
| `make lib-between`: its arc runs stop at 0.9 instead of 1.8 times the output's expected time past the ramp (`BETWEEN_SETTLE_RUN`), since it reads delay and slew only | 958 / 952 s, but on a machine that ran 12 % slower (below); against the lib stage, 0.61 / 0.54 of its CPU | none: every delay and slew of the 92 decks was exactly equal at tt and ss (build of c09fe78) | 5 % or 2 ps |
| `make -j$(nproc)` in the build stage | wall only: build 146 / 52 s on 8 cores | the extracted netlists and LEF of a parallel build were byte for byte those of a serial one | |
| `swidri.sizing` imports scipy only where it solves for rho | about 1 CPU second for each of the hundred or so `swidri` commands of a run | none | |

Tried and not kept:

- liberty-check with steps up to 2 ps: 137 instead of about 330 CPU seconds at tt, but turn-off
  times moved by up to 0.45 ps (swd_slicecc_1), past 0.2 ps.
- lib-between with the largest step doubled: 38 instead of 56 s for the deck of swd_slicesg_4 A to Z
  at ss, but the slews moved by up to 0.83 ps (1.0 %), past 0.5 %.
- ngspice's KLU solver for the lib-between decks: 201 CPU seconds with it against 197 without for the
  decks of four cells at tt, no gain.
- The efforts benches with steps up to 10 ps or 5 ps: the small inverters' p moved by 2.6 % and
  1.1 %.

## Where the time goes now

In the run of 9c5f330 on 8 cores (90.0 CPU-minutes), by CPU:

| part | CPU s | share |
|---|---|---|
| `make lib`, both corners | 1756 | 33 % |
| `signoff run` | 1479 | 27 % |
| `make lib-between` | 952 | 18 % |
| `make liberty-check` | 406 | 8 % |
| build: layouts, LEF, extraction, engine parameters and efforts | 390 | 7 % |
| pytest | 173 | 3 % |
| sizing cases | 110 | 2 % |
| routed block and the rest | 134 | 2 % |

Of signoff's time, the faults took 395 s of wall time. Two of the locked faults
(`clocked_slice_en_enb_swapped` and `clocked_slice_stack_node_cut`) run the logic check in their
copies, one thread each, on all 20 cells at both corners: 369 and 361 s. In the timing of the logic
decks of a work-tree run of d3aa89e, the two 8-slice stacks and the two mixed stacks took 32 to 46 s
each per corner, and every other cell 0 to 9 s: the four stacks are about 80 % of each logic run,
for their 300 sampled input vectors of 6 ns, signoff's step for a cell without a Liberty. The logic
check of the main run and of the two fault copies thus comes to about 1100 CPU seconds. The faults
are locked and the stacks are signed-off cells (DR11), so nothing there was changed.

75 CPU-minutes on 8 cores is not reached. At the speed of the 9c5f330 run, `make lib` and signoff
alone take about 54 CPU-minutes, which leaves 21 for all the rest, and lib-between alone takes 16.
What is left to cut would move figures or narrow checks: a coarser step in lib or lib-between moved
slews by 1 % (tried above), and fewer cells or vectors in signoff's logic would narrow it. The
`ci:budget` row of `signoff/pending` says so. Within the 100 CPU-minutes of `.ci/run`, the study
has about 10 to 16 CPU-minutes, not 25.

## The drivers

The four drawn drivers of `doc/study.md` were first signed off in `signoff/swidri.toml`, and every
check passed on them, but the clean clone of 38f8c29 took 115.2 CPU-minutes and stopped at the
gate. Its signoff step took 2657 CPU seconds against 1479 in the run of 9c5f330, and the faults 786
s of wall time against 395. A driver has four inputs (A0, A1, S, EN0) and no Liberty, so signoff's
logic check runs 192 steps of about 10.8 ns on it at each corner, about 45 CPU seconds a run with
the machine full. The two locked logic faults run that check again in their copies, so each
driver's logic is paid three times. In all the drivers added about 20 CPU-minutes, nearly all of
it logic.

A shorter step (signoff's `step_ns = 2`, which asks the outputs to settle in less time) cut the
drivers' transients to a third but their logic CPU only from 380 to 334 s in a work-tree run, since
the time goes into the edges and not into the settled parts of each step. It was not kept.

The drivers now have a configuration of their own, `signoff/drivers.toml`, which includes the same
locked limits. CI runs drc, lvs, pex, lef and original on them (`make driver-signoff`, 17 CPU
seconds in the run of c791eaf), and logic runs outside CI with `make driver-logic`, about 6
CPU-minutes on 8 cores. It passed on all four at both corners in the work tree of c791eaf. The
faults' copies re-run only the cells of `signoff/swidri.toml`, so running `make driver-logic` in CI
would cost those 6 CPU-minutes and not 20. The runs of c791eaf took 93.5 CPU-minutes on 8 cores
and 87.3 on 2, and the same work has taken up to 98.6 on a slower day of the host, so 6 more
leaves no margin. It waits in `signoff/pending` (`ci:driver_logic`).

## Two cores

The run of c791eaf under `taskset -c 0,1` passed in 45 min 33 s and 87.3 CPU-minutes, 33 s over
the 45 minutes of the aim and well inside the 60 that CI must keep. Its lib stage took 1722 CPU seconds, as on 8 cores
the same day, where that of 9c5f330 had taken 2099 on 2 cores against 1756 on 8. Nothing in the
lib stage changed between the two, so the difference is the host's, and the 9c5f330 run below
shows how much a slower day costs.

The run of 9c5f330 under `taskset -c 0,1` passed in 51 min 43 s, inside the 60 minutes that CI
must keep, but not inside the 45 of the aim. An earlier run of 96f931d on two cores that were
shared with other work had taken 54 min 44 s. The stages that run serially were cut the most: the build
from 385 to 181 s and the sizing cases from 160 to 70 s.

On two cores the same work costs more CPU seconds than on eight: 98.6 CPU-minutes against 90.0,
with lib at 2099 against 1756 s: the same decks took more CPU seconds with two of them running at
once on cores 0 and 1, and this run does not tell why. The run stayed 1.4 CPU-minutes
inside its own gate of 100, so a slower day of the host could stop CI on two cores at that gate
before any study work. The run kept 1.91 cores busy on average; at that rate 45 minutes allows
about 86 CPU-minutes as two cores count them, about 78 as eight count them, which is near the 75
above.
