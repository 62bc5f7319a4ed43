# CI time

`.ci/run` runs on a clean clone with an empty HOME. It times each stage by wall clock and by the
CPU of every process it waited for, and stops if the whole run passes 100 CPU-minutes. Inside the
test stage, `make test` times each of its steps the same way (`tools/step`), prints them again at
its end as a list, and prints beside them the wall seconds that each `signoff run` gives each of
its checks (from `build/signoff/blocks/report.json` and `build/signoff/swidri/report.json`). A CI
log therefore shows where the minutes go.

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
| fdcd409, 8 cores, blocks whole | 14 / 14 | 55 / 334 | 22 / 83 | 221 / 1543 | 36 / 58 | 2 / 3 | 489 / 2368 | 13 min 58 s / 73.4 CPU-min |
| fdcd409, 2 cores (`taskset -c 0,1`) (2) | 12 / 12 | 158 / 300 | 47 / 84 | 823 / 1640 | 45 / 57 | 2 / 2 | 1351 / 2553 | 40 min 39 s / 77.5 CPU-min |
| 7ee126c, 8 cores, deck helpers in `spice.py` (3) | 13 / 12 | 57 / 345 | 25 / 93 | 237 / 1575 | 51 / 87 | 3 / 3 | 540 / 2486 | 15 min 25 s / 76.7 CPU-min |
| c156671, 8 cores, the study's benches (4) | 15 / 15 | 72 / 433 | 26 / 113 | 252 / 1726 | 50 / 84 | 3 / 4 | 717 / 2655 | 18 min 55 s / 83.8 CPU-min |
| 6be540c, 8 cores, the ranking points as drivers | 25 / 24 | 62 / 386 | 24 / 100 | 266 / 1836 | 40 / 68 | 2 / 3 | 745 / 3083 | 19 min 24 s / 91.7 CPU-min |
| 6be540c, 2 cores (`taskset -c 0,1`) | 32 / 31 | 175 / 331 | 44 / 81 | 827 / 1647 | 52 / 66 | 3 / 3 | 1599 / 2922 | 45 min 32 s / 84.7 CPU-min |
| 1677316, 8 cores, first run (6) | 38 / 37 | 96 / 582 | 41 / 154 | 334 / 2344 | 53 / 93 | 3 / 4 | 917 / 3660 | 24 min 42 s / 114.6 CPU-min, over |
| 1677316, 8 cores, second run (6) | 38 / 37 | 99 / 562 | 38 / 147 | 338 / 2330 | 59 / 104 | 4 / 5 | 1014 / 4112 | 26 min 29 s / 121.6 CPU-min, over |
| 1677316, 8 cores, third run (6) | 30 / 29 | 100 / 584 | 34 / 125 | 303 / 2102 | 55 / 97 | 4 / 5 | 907 / 3661 | 23 min 54 s / 110.1 CPU-min, over |

(1) Scratch ngspice runs of the lib-between trials below shared the machine with this run for
about ten minutes of its test stage.
(2) A rebuild of the work tree (layouts, extraction, the engine's benches and sizing cases, about
8 minutes) and one pytest run used cores 2 to 7 during this run's lib and test stages.
(3) Single-thread study runs of the work tree, about 2 CPU-minutes in all, shared the machine.
(4) The sweep of the work tree ran on cores 2 to 7 for about 8 minutes of this run's lib and test
stages.
(6) 1677316 changes README.md alone against 1a1a350. Its three runs went one after another on
2026-12-24 with nothing else on the machine, bar a one-core probe of a fixed Python loop every 4
minutes during the third, which took 3.9 to 5.7 CPU seconds from one probe to the next. Each run
passed every check (pytest 920 passed, blocks SIGNOFF PASS, swidri OPEN on arcs under its tool:
rows only, faults 7 of 7) and ended with exit 1 on the CPU gate alone. The lib stage, whose decks
did not change, took 2102 to 2344 CPU seconds against 1543 to 1836 in the 8-core runs above, so the
host ran 15 to 52 % slower than before. Apart from lib, the three runs spent 1.93, 2.13 and 2.14
times lib's CPU, and 6be540c 2.00 times.

The CPU seconds of one and the same stage differ from run to run by more than most of the changes
below. The lib stage, whose decks did not change, took 1642, 1573 and 1756 CPU seconds in the three
8-core runs, and pytest 130, 119 and 173. The machine is a virtual one that shares its host, and
its speed moves with the host's load. The moves of each change below were measured on one build,
old decks against new, and the whole runs are also compared against the lib stage: apart from lib, the run of 7ce53e0 spent 2.53 times lib's CPU, and that of 9c5f330 2.07
times. At the speed of the 7ce53e0 run (lib 1642 s), 9c5f330 would have taken about 84
CPU-minutes.

Steps of the test stage (wall seconds / CPU seconds):

| run | pytest | lib-between | liberty-check | block-check | sizing-cases | pitch-deck | blocks | signoff run |
|---|---|---|---|---|---|---|---|---|
| 7ce53e0, 8 cores | 100 / 130 | 162 / 951 | 91 / 661 | 4 / 5 | 0 / 0 | 4 / 5 | | 545 / 1558 |
| c09fe78, 8 cores | 92 / 119 | 159 / 958 | 42 / 307 | 2 / 2 | 0 / 0 | 2 / 3 | | 527 / 1389 |
| 9c5f330, 8 cores | 131 / 173 | 152 / 952 | 55 / 406 | 2 / 2 | 0 / 0 | 3 / 4 | | 476 / 1479 |
| 9c5f330, 2 cores | 147 / 166 | 520 / 1030 | 195 / 384 | 2 / 2 | 0 / 0 | 3 / 3 | | 832 / 1643 |
| 38f8c29, 8 cores | 119 / 155 | 171 / 1056 | 58 / 421 | 2 / 3 | 0 / 0 | 3 / 3 | | 920 / 2657 |
| c791eaf, 8 cores | 118 / 147 | 159 / 970 | 52 / 380 | 2 / 3 | 0 / 0 | 3 / 4 | 7 / 17 (1) | 595 / 1758 |
| c791eaf, 2 cores | 113 / 129 | 444 / 882 | 188 / 373 | 2 / 2 | 0 / 0 | 2 / 2 | 10 / 16 (1) | 785 / 1557 |
| fdcd409, 8 cores | 101 / 127 | 136 / 809 | 45 / 330 | 2 / 2 | 0 / 0 | 2 / 3 | 92 / 640 | 98 / 420 |
| fdcd409, 2 cores | 125 / 142 | 469 / 931 | 187 / 369 | 2 / 2 | 0 / 0 | 2 / 2 | 351 / 699 | 201 / 391 |
| 7ee126c, 8 cores | 125 / 162 | 139 / 816 | 47 / 340 | 2 / 2 | 0 / 0 | 2 / 3 | 105 / 686 | 103 / 439 |
| c156671, 8 cores | 185 / 217 | 166 / 886 | 79 / 353 | 3 / 3 | 0 / 0 | 3 / 3 | 154 / 713 | 111 / 438 |
| 6be540c, 8 cores (5) | 208 / 249 | 145 / 893 | 64 / 461 | 2 / 3 | 0 / 0 | 2 / 3 | 147 / 885 | 124 / 510 |
| 6be540c, 2 cores (5) | 212 / 242 | 469 / 928 | 178 / 351 | 2 / 2 | 0 / 0 | 3 / 3 | 468 / 930 | 211 / 405 |
| 1677316, 8 cores, first run (5) | 253 / 311 | 169 / 1025 | 59 / 426 | 2 / 3 | 0 / 0 | 4 / 4 | 207 / 1144 | 155 / 650 |
| 1677316, 8 cores, second run (5) | 295 / 354 | 192 / 1225 | 66 / 478 | 2 / 3 | 0 / 0 | 3 / 4 | 213 / 1246 | 164 / 695 |
| 1677316, 8 cores, third run (5) | 276 / 333 | 186 / 1143 | 60 / 434 | 2 / 3 | 0 / 0 | 3 / 4 | 185 / 1109 | 129 / 540 |

(5) and `make sweep-check`: for 6be540c 35 s and 36 CPU seconds on 8 cores, 40 s and 40 CPU seconds
on 2; for the three runs of 1677316 42 / 43, 49 / 50 and 40 / 41.

(1) `make driver-signoff`, the drivers' drc, lvs, pex, lef and original only.

`sizing-cases` and `pitch-deck` cost nothing in the test stage because the sizing and pitch stages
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
| fdcd409, 8 cores | 8 | 14 | 2 | 2 | 8 | 19 | 22 | 75 | 1 |
| fdcd409, 2 cores | 23 | 31 | 6 | 6 | 27 | 56 | 74 | 127 | 1 |
| 6be540c, 8 cores | 8 | 17 | 2 | 2 | 9 | 21 | 25 | 99 | 1 |
| 6be540c, 2 cores | 24 | 30 | 6 | 6 | 27 | 58 | 78 | 131 | 1 |

From fdcd409 on, these are the seconds of `signoff run signoff/swidri.toml`. Those of
`signoff run signoff/blocks.toml`, which has no faults and whose logic is nearly all of it, are in
"The blocks" below: on 8 cores drc 6, lvs 1, pex 2, lef 1 and logic 92 s, and on 2 cores drc 61,
lvs 5, pex 5, lef 1 and logic 350 s. From c156671 the blocks' run also runs the four driver benches
(spec, 18 to 30 s), and from 6be540c its drivers are the ranking points, three of them with two
slices: logic 146 s on 8 cores, and the run ends in SIGNOFF PASS.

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

In the run of fdcd409 on 8 cores (73.4 CPU-minutes), by CPU:

| part | CPU s | share |
|---|---|---|
| `make lib`, both corners | 1543 | 35 % |
| `make lib-between` | 809 | 18 % |
| `make blocks`, the blocks' whole sign-off | 640 | 15 % |
| `signoff run signoff/swidri.toml` | 420 | 10 % |
| build: layouts, LEF, extraction, engine parameters and efforts | 334 | 8 % |
| `make liberty-check` | 330 | 7 % |
| pytest | 127 | 3 % |
| sizing cases | 83 | 2 % |
| routed block and the rest | 118 | 3 % |

The study's own CI parts came with c156671 and 6be540c. In the run of 6be540c (91.7 CPU-minutes)
they took about 6.7 CPU-minutes more than in that of fdcd409: the blocks' run 885 CPU seconds
against 640, for the ranking drivers' logic (three of them carry two slices) and the four driver
benches; pytest 249 against 127, for the figure checks against the Liberty and second simulations,
the PRBS7 judge and the Dask test; and `make sweep-check` 36. The other 11.6 of the 18.3
CPU-minutes between the two runs are the host's: `make lib`, whose decks did not change, took 1836
CPU seconds against 1543.

Before the blocks moved out (run of 9c5f330, 90.0 CPU-minutes), `signoff run` took 1479 CPU
seconds, 27 % of the run. Two of the locked faults (`clocked_slice_en_enb_swapped` and
`clocked_slice_stack_node_cut`) ran the logic check in their copies, one thread each, on all 20
cells at both corners, 369 and 361 s, and the two 8-slice stacks and the two mixed stacks took 32
to 46 s each per corner of each such run, about 80 % of it, for their 300 sampled input vectors of
6 ns. Those copies now run logic on the library cells only.

## The blocks

The four drawn drivers were first signed off in `signoff/swidri.toml`, and every check passed on
them, but the clean clone of 38f8c29 took 115.2 CPU-minutes and stopped at the gate. A driver has
four inputs (A0, A1, S, EN0) and no Liberty, so signoff's logic check runs 192 steps of about 10.8
ns on it at each corner, and the two locked logic faults ran that check again in their copies on
every cell of `signoff/swidri.toml`. A shorter step (`step_ns = 2`) cut the drivers' transients to
a third but their logic CPU only from 380 to 334 s, since the time goes into the edges. From
c791eaf the drivers had a configuration of their own, whose logic ran outside CI.

Since fdcd409 the blocks built of slices have their own configuration, `signoff/blocks.toml`, with
their own locked limits (`signoff/blocks.limits.toml`: the same corners, the delay target, no
fault). It lists the four drawn drivers and the four multi-slice cells (`swd_stack_cc8`,
`swd_stack_sg8`, `swd_slicecc_mix`, `swd_slicesg_mix`), and CI runs it whole (`make blocks`).
`signoff/swidri.toml` keeps the library cells, the routed block and all six `[[rebuilt]]` entries.
The locked logic faults plant their bugs in the slice cells, so their copies now re-run logic on
the library cells only. In the run of fdcd409 the faults took 75 s of wall time against 505 in
that of c791eaf, signoff on the library 420 CPU seconds against 1758, and the blocks' whole run
640 CPU seconds, of which logic is nearly all. CI came to 73.4 CPU-minutes on 8 cores.

Every item that passed on a multi-slice cell before the move still runs, in the blocks' run. The
items were listed from `signoff run` with the configuration of 2a89c77 (`--only
drc,abutment,lvs,pex,lef,original,logic`, in the work tree of fdcd409) and from the blocks' run of
the same tree, and CI's run of fdcd409 passed the same items:

| check | items on each of the four cells | before (`signoff/swidri.toml`) | after (`signoff/blocks.toml`) |
|---|---|---|---|
| drc | the cell | 4 passed | 4 passed |
| lvs | the cell, its port order | 8 passed | 8 passed |
| pex | the cell | 4 passed | 4 passed |
| lef | cover, pins, size | 12 passed | 12 passed |
| original | the cell | 4 passed | 4 passed |
| logic | Z against the Verilog model, at tt and ss | 8 passed | 8 passed |

The abutment check covers row cells only and never held a stack, and the pitch deck with its two
locked faults still runs on the 8-slice stacks, whose GDS `make gds` draws as before.

The drivers that the ranking picks may carry more slices than today's one, and signoff runs up to
600 logic steps. The logic of one driver alone, timed by `signoff run --only logic` on a
configuration of that driver only in the work tree of fdcd409, with the machine otherwise idle:

| driver | inputs | steps a corner | wall s | CPU s, both corners |
|---|---|---|---|---|
| `swd_drv_tg_cc4x1` | A0, A1, S, EN0 | 192 | 36 | 71 |
| `swd_drv_tg_cc4x2` | A0, A1, S, EN0, EN1 | 225 | 66 | 130 |

A second slice nearly doubles the cost, since each step simulates a larger netlist and there are
more of them. If each further slice adds as much, a four-slice driver would take about 4
CPU-minutes of logic; that was not run. Each block's logic is paid once, because the blocks have no
fault copies.

## Two cores

The run of 6be540c under `taskset -c 0,1`, with the study's benches, sweep check and ranking
drivers in, passed in 45 min 32 s and 84.7 CPU-minutes, against 91.7 on 8 cores the same hour,
whose lib stage ran 12 % slower than this one's. That leaves 15.3 CPU-minutes under the gate of
100 on 2 cores and 8.3 on 8. A day on which the host runs 10 % slower than in the 2-core run would
take it to about 93.

The run of fdcd409 under `taskset -c 0,1` passed in 40 min 39 s and 77.5 CPU-minutes, which
meets both aims of DR24 (45 minutes on 2 cores, and on 8 cores 73.4 against 75). That leaves
22.5 CPU-minutes under the gate of 100 for the study on 2 cores and 26.6 on 8. A slower day of the
host has cost up to 10 % more on the same work (below), which would still leave about 15 on 2
cores.

The run of c791eaf under `taskset -c 0,1` passed in 45 min 33 s and 87.3 CPU-minutes. Its lib
stage took 1722 CPU seconds, as on 8 cores the same day, where that of 9c5f330 had taken 2099 on 2
cores against 1756 on 8. Nothing in the lib stage changed between the two, so the difference is the
host's. The run of 9c5f330 under `taskset -c 0,1` passed in 51 min 43 s, and on two cores the same
work cost 98.6 CPU-minutes against 90.0 on eight, with lib at 2099 against 1756 s. The stages that
run serially were cut the most by the work of DR24: the build from 385 to 181 s and the sizing
cases from 160 to 70 s.
