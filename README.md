# Swidri

Swidri is a small cell library for IHP SG13G2 that we draw ourselves, and a study built on it. The
study asks which 2:1 multiplexer (transmission gate or AOI22) and which tri-state output slice
(clocked CMOS or split gate) give the smallest segmented driver for a modulator segment of 300 fF at
1.2 V, once the driver is laid out and extracted. It is meant for optical-link chip teams who need
a driver row that is clean in the kit's DRC and LVS and still meets its delay after extraction.

Every cell is drawn from layers by KLayout Ruby macros under `layout/`, with rule values read from
the kit at run time and the row template kept in `template/slice.yaml`. Schematics in `cells/` are
written apart from the layouts. LEF, Liberty and Verilog views are written by our own Python
(`src/swidri/`) and committed under `lef/`, `lib/` and `verilog/`.

## Commands

| command | what it does |
|---|---|
| `make study` | the main job: builds the library views and reports the study |
| `make test` | pytest, `make lib-between`, `make liberty-check`, `make block-check`, then `signoff run signoff/swidri.toml` |

Both commands set up what they need on a fresh machine (`make venv` makes `.venv` from
`pyproject.toml`), so nothing else has to be run first. `make lib` characterises the row cells and
the x1 slices into one Liberty per corner under `build/lib/`, and `make lib-between` checks every
timing table against ngspice between its grid points. `make liberty-check` measures the slices'
off-state capacitance and disable arcs again and compares them with the Liberty. `make block`
places and routes the block of `flow/`, which holds every row cell, and `make block-check` times
its worst path through our cells in OpenSTA and again in ngspice (`doc/block.md`). `make views`
copies freshly built LEF, Liberty, Verilog and engine parameters into the committed folders.
`make test-sizing` runs the sizing engine's tests alone.

## Liberty

`swidri lib` characterises the inverters, both muxes and the x1 slices with ngspice on the netlists
that `signoff extract` writes, at the locked corners tt (`typ_1p20V_25C`) and ss
(`slow_1p08V_125C`). It writes NLDM delay, slew and energy tables on a grid of input slew and load
(8 x 7 for the row cells, 10 x 6 for the slices), pin capacitance and leakage in every input state.
A slice's Z is three-state: it carries `three_state : "!EN"`, its off-state capacitance (measured
with EN low), the A to Z arcs and the enable and disable arcs from EN. The Verilog models take
their specify delays from the tt Liberty, six of them for EN to Z.

`make liberty-check` is our own check of what signoff's arcs check does not compare. On the
extracted netlists, and with decks written apart from the characteriser's, it measures again the
off-state capacitance of every three-state pin and every point of the disable tables, and fails
where the Liberty differs by more than 5 % (capacitance) or 5 % or 2 ps (disable delay and
transition). `doc/characterisation.md` describes the method, the checks and how the cells compare
with the kit's.

## Sizing engine

`swidri size` sizes an inverter chain to a capacitive load by the equations (1) to (11) of Section
III of "0.18-um CMOS Driver Optimization for Maximum Data Rate under Power and Area Constraints".
With `--paper` it takes the paper's 0.18 um inputs and prints its widths beside the paper's Table I
(N_opt 2.28 and N = 3, or the Driver Cathode with `--stages 4`). With `--load 300f` it sizes a chain
from `swd_inv_1` with our IHP SG13G2 parameters, and `--simulate` runs that chain in ngspice beside
the delay of (5). `--json` prints one JSON object. For gate paths the engine also has the general
logical-effort form, in which stage i + 1 gets `f C_in,i / g_i` and the delay is
`tau (N f + sum p_i)`.

The SG13G2 parameters are measured at tt (1.2 V, 25 C) by the decks in `benches/params/`, twice
where the layout matters. The extracted set runs the fanout, ring and gate-charge decks on
`swd_inv_1` as `signoff extract` writes it (pre_layout=0 devices and the drawn wiring). The devices
set runs every deck on `sg13_lv_nmos` and `sg13_lv_pmos` sized like `swd_inv_1`, which the kit's
models simulate with their pre_layout=1 estimates of fringe and overlap capacitance. The engine
takes tau, p_inv and C_g from the extracted set, because every path it sizes is built of extracted
cells, and C_p and J_D,n from the devices set, as the sizing paper defines them. `make params`
writes both sets into one file and `benches/params/sg13g2_tt.yaml` is the committed result, which
`swidri params` prints (`--json` gives the engine's values).

| parameter | how it is measured | second measure | engine | extracted | devices |
|---|---|---|---|---|---|
| tau (ps) | mean of tPHL and tPLH of a unit inverter at fanouts 1 to 6, fitted to `tau (h + p_inv)` | 9-stage ring oscillators at FO1 and FO4, within 10 % | 15.2 | 15.2 | 17.8 |
| p_inv | the same fit | the same rings | 0.607 | 0.607 | 0.48 |
| C_in of the unit (fF) | input charge over a full swing of a unit inverter driving FO4 | the tt Liberty's capacitance of `swd_inv_1` A (3.20 fF), within 5 % (`tests/test_params.py`) | 3.21 | 3.21 | 3.75 |
| C_g (fF/um, stands in for C_ox L) | C_in of the unit per um of Wn + Wp | devices: eps_ox / t_ox x L from the kit's model cards, within 25 % | 1.71 | 1.71 | 1.99 |
| C_p (fF/um) | output-node charge over a full swing with both devices held off, per um of Wn (1 + beta) | mean small-signal capacitance at 13 drain voltages, within 5 % | 0.806 | - | 0.806 |
| J_D,n (mA/um) | NMOS drain current at Vgs = Vds = 1.2 V, per um | discharge of 1 pF by the same device, within 5 % | 0.388 | - | 0.388 |

The file also holds the ratio of the two sets with its range: tau 0.850 (0.75 to 0.95), p_inv 1.26
(1.10 to 1.45) and C_in 0.855 (0.75 to 0.95). The extracted cell is lighter at the gate than the
kit's estimates and heavier at the output, where its drawn wiring adds to its own load. A ratio on
the other side of 1 means the sets were swapped, and one near 0.5 or 2 a lost factor; either way
`make params` writes no file and the reader refuses one. The fanout-4 delay is 69.7 ps extracted
against 79.7 ps on the devices, so a prediction on the devices set would run about 13 % slow
against the cells it sizes. The figures are from the `make params` run of commit 1a1545c in CI on a clean clone.

From that file the engine sizes a chain to 300 fF as N = 4 (N_opt 3.83, f 3.11) with a delay of
226 ps by (5). `swidri size --load 300f --simulate` builds that chain of repeated extracted
`swd_inv_1` instances, the nearest whole count in each stage (1, 3, 10, 30), for which the engine
gives 226.1 ps. ngspice gives 211.1 ps after the falling input and 212.4 ps after the rising one,
a mean of 211.7 ps, 0.937 of the engine's delay (same run).

The study is not built yet. Until it is, `make study` builds the library, measures the engine's
parameters, sizes the 300 fF inverter chain and prints what is still missing, which is the list in
`signoff/pending`.

## Cells

| cell | class | ports | function | size (um) |
|---|---|---|---|---|
| `swd_inv_1` | row (CoreSite) | A Y | Y = !A | 1.44 x 3.78 |
| `swd_inv_2`, `_4`, `_8` | row (CoreSite) | A Y | Y = !A | 1.92, 2.88, 4.80 x 3.78 |
| `swd_mux2tg_1` | row (CoreSite) | A0 A1 S Y | Y = !(S ? A1 : A0) | 3.84 x 3.78 |
| `swd_mux2aoi_1` | row (CoreSite) | A0 A1 S Y | Y = !(S ? A1 : A0) | 5.76 x 3.78 |
| `swd_slicecc_1` | block | A EN Z | Z = EN ? A : z | 6.24 x 3.78 |
| `swd_slicecc_1x2` | block | A EN0 EN1 Z | Z = (EN0 \| EN1) ? A : z | 12.48 x 3.78 |
| `swd_slicesg_1` | block | A EN Z | Z = EN ? A : z | 5.76 x 3.78 |
| `swd_slicesg_1x2` | block | A EN0 EN1 Z | Z = (EN0 \| EN1) ? A : z | 11.52 x 3.78 |

Every cell also has VDD and VSS. The inverters are 1, 2, 4 and 8 fingers of the unit devices
(Wn 0.64 um, Wp 1.24 um, L 0.13 um), and `swd_inv_1` is the characterisation reference.
`swd_mux2tg_1` passes A0 or A1 through transmission gates into an output inverter, and
`swd_mux2aoi_1` is one AOI22 gate. Both make SB inside and take S on a Metal2 stripe, and
`doc/muxes.md` describes their floorplans, sizes and areas.
`swd_slicecc_1` is the clocked-CMOS output slice and `swd_slicesg_1` the split-gate slice, both
drawn on the kit's row with their wells tied inside, each on its own pitch. Slices join by abutment
on the A track (Metal2) and the Z strap (Metal3), and each keeps its own EN track (Metal2). The
`_1x2` cells are two slices side by side, so that sign-off sees each slice abut itself.
`doc/slices.md` describes both slices and how their final stages were sized to the same drive.

## Tools

The machine must provide:

- Python 3.11 (the Makefile calls `python3.11`; set `PYTHON` to use another)
- KLayout 0.30 (`klayout`)
- Magic and netgen
- OpenROAD-flow-scripts with its ihp-sg13g2 platform at `$FLOW_HOME`, and OpenROAD, Yosys and
  OpenSTA (`sta`) on PATH
- ngspice (with the kit's OSDI models, loaded through its `.spiceinit`)
- the IHP SG13G2 process kit under `$PDK_ROOT/ihp-sg13g2`
- `signoff`, the sign-off command, which judges DRC, abutment, LVS, extraction, LEF, originality,
  the routed block, logic, Liberty, the arcs re-simulated from it and the planted faults

`.ci/run` checks that each of these is present and stops with a message naming any that is not.

## Sign-off

`signoff run signoff/swidri.toml` ends with one verdict line. Only a last line of `SIGNOFF PASS` means
the library is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, with its reason, and is not yet done. Nothing is released while that list holds
a row.
