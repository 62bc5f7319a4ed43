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
| `make study` | the main job: builds the library views, sweeps every pair, draws each pair's boundary, ranks the drawn drivers, measures every figure of the drivers at tt and ss and plots area against delay, all in `build/study/`, and prints the ranking |
| `make test` | pytest, `make lib-between`, `make liberty-check`, `make block-check`, `make sizing-cases`, `make pitch-deck`, `make sweep-check`, `make blocks` (`signoff run signoff/blocks.toml`), then `signoff run signoff/swidri.toml` |

Both commands set up what they need on a fresh machine (`make venv` makes `.venv` from
`pyproject.toml`), so nothing else has to be run first. `make lib` characterises the row cells and
the x1 slices into one Liberty per corner under `build/lib/`, and `make lib-between` checks every
timing table against ngspice between its grid points. `make liberty-check` measures the slices'
off-state capacitance and disable arcs again and compares them with the Liberty. `make block`
places and routes the block of `flow/`, which holds every row cell, and `make block-check` times
its worst path through our cells in OpenSTA and again in ngspice (`doc/block.md`). `make views`
copies freshly built LEF, Liberty, Verilog, engine parameters and cell efforts into the committed
folders. `make params` and `make efforts` measure the sizing engine's inputs, and
`make sizing-cases` re-simulates its 20 sizing cases (see Sizing engine). `make pitch-deck` checks
the pitch, rails, wells, ties and tracks of every stack against `template/slice.yaml`
(`doc/slices.md`), and `make slice-benches` runs the slice benches of `doc/slices.md`.
`make test-sizing` runs the sizing engine's tests alone.

The `swidri` commands in the sections below are our command line. `make venv` installs it as
`.venv/bin/swidri`, linked to this tree's `src/`, so after `. .venv/bin/activate` they run as
shown (for example `swidri params`). The make targets call
`PYTHONPATH=src .venv/bin/python -m swidri` instead, which runs the `src/` of the tree that make
runs in.

## Liberty

`swidri lib` characterises the inverters, both muxes and the x1, x2 and x4 slices with ngspice on
the netlists that `signoff extract` writes, at the locked corners tt (`typ_1p20V_25C`) and ss
(`slow_1p08V_125C`). It writes NLDM delay, slew and energy tables on a grid of input slew and load
(8 x 7 for the row cells, 10 x 6 for the slices, 10 x 5 for `swd_slicecc_4`), pin capacitance and
leakage in every input state. Each ngspice run is kept in `build/runs/lib/cache` under a hash of its
deck, its files, the `.spiceinit` and the simulator with the kit's models, so a second `make lib`
simulates only the runs whose inputs changed.
A slice's Z is three-state: it carries `three_state : "!EN"`, its off-state capacitance (measured
with EN low), the A to Z arcs and the enable and disable arcs from EN. STA adds that capacitance to
the net, so the tables on Z are indexed by the external load plus it. The disable delay is a bus
hand-over: the time from EN's 50 % crossing until Z, pulled toward the other rail through
100 kOhm over the cell's drive, has moved 20 % of the supply. A mux's S to Y arc is written as one
unate timing group for each side state that lets S through (A0&!A1 and !A0&A1), with its `when`
and `sdf_cond`, and one group without `when` for each sense, so that STA pairs each S edge with the
state that produces it. The Verilog models take their specify delays from the tt Liberty, six of
them for EN to Z and one state-dependent path per side state for S to Y.
Input edges that switch no output (A of a disabled slice, EN falling, a mux's unselected data
input, S while A0 and A1 agree) carry their energy on the input pin, in a table on the input slew
alone.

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
where the layout matters. The extracted set runs the fanout, ring, gate-charge and slope decks on
`swd_inv_1` as `signoff extract` writes it (pre_layout=0 devices and the drawn wiring). The devices
set runs every deck on `sg13_lv_nmos` and `sg13_lv_pmos` sized like `swd_inv_1`, which the kit's
models simulate with their pre_layout=1 estimates of fringe and overlap capacitance. The engine
takes tau, p_inv, C_g and s from the extracted set, because every path it sizes is built of extracted
cells, and C_p and J_D,n from the devices set, as the sizing paper defines them. `make params`
writes both sets into one file and `benches/params/sg13g2_tt.yaml` is the committed result, which
`swidri params` prints (`--json` gives the engine's values).

| parameter | how it is measured | second measure | engine | extracted | devices |
|---|---|---|---|---|---|
| tau (ps) | mean of tPHL and tPLH of a unit inverter at fanouts 1 to 6, fitted to `tau (h + p_inv)` | 9-stage ring oscillators at FO1 and FO4, within 10 % | 15.2 | 15.2 | 17.8 |
| p_inv | the same fit | the same rings | 0.607 | 0.607 | 0.48 |
| C_in of the unit (fF) | input charge over a full swing of a unit inverter driving FO4 | the tt Liberty's capacitance of `swd_inv_1` A (3.20 fF), within 5 % (`tests/test_params.py`) | 3.21 | 3.21 | 3.75 |
| C_g (fF/um, stands in for C_ox L) | C_in of the unit per um of Wn + Wp | devices: eps_ox / t_ox x L from the kit's model cards, within 25 % | 1.71 | 1.71 | 1.99 |
| slope factor s | delay of a fanout-4 unit inverter against the fanout (1 to 6) of the chain that drives it, fitted to `tau (h + p_inv + s (P - h))` | the same at fanout 2, within 20 % (0.476 extracted) | 0.555 | 0.555 | 0.560 |
| C_p (fF/um) | output-node charge over a full swing with both devices held off, per um of Wn (1 + beta) | mean small-signal capacitance at 13 drain voltages, within 5 % | 0.806 | - | 0.806 |
| J_D,n (mA/um) | NMOS drain current at Vgs = Vds = 1.2 V, per um | discharge of 1 pF by the same device, within 5 % | 0.388 | - | 0.388 |

The file also holds the ratio of the two sets with its range: tau 0.850 (0.75 to 0.95), p_inv 1.26
(1.10 to 1.45) and C_in 0.855 (0.75 to 0.95). The extracted cell is lighter at the gate than the
kit's estimates and heavier at the output, where its drawn wiring adds to its own load. A ratio on
the other side of 1 means the sets were swapped, and one near 0.5 or 2 a lost factor; either way
`make params` writes no file and the reader refuses one. The fanout-4 delay is 69.7 ps extracted
against 79.7 ps on the devices, so a prediction on the devices set would run about 13 % slow
against the cells it sizes. The figures are from the `make params` run of commit 1a1545c in CI on a clean clone, and s from that of
3ba6a3a.

From that file the engine sizes a chain to 300 fF as N = 4 (N_opt 3.83, f 3.11) with a delay of
226 ps by (5). `swidri size --load 300f --simulate` builds that chain of repeated extracted
`swd_inv_1` instances, the nearest whole count in each stage (1, 3, 10, 30), for which the engine
gives 226 ps as built. ngspice gives 211.1 ps after the falling input and 212.4 ps after the rising
one, a mean of 211.7 ps, 0.937 of the engine's delay (same run).

### Cell efforts and the slope factor

A driver path also runs through the larger inverters, a mux and the slices, so `make efforts`
fits g and p of every input that a path uses on the extracted cells (`benches/efforts/`). Each
input sits in a chain of its own cell, driven by an equal stage and loaded by H copies of the same
pin, with the other inputs tied as in the path. The delay is fitted to `tau (g h + p)`, and C_in
is the input charge over a full swing. As a second figure, g is compared with
`(C_in / C_in of swd_inv_1) x (unit drive / the cell's output drive)`, the drive taken from the
output stage's widths, and must lie within 30 %. `benches/efforts/sg13g2_tt.yaml` is the committed
result (`swidri efforts`), and the table is from the CI run of 9c5f330.

| cell | pin | other inputs | g | p | C_in (fF) | g by hand |
|---|---|---|---|---|---|---|
| `swd_inv_2` | A | | 0.949 | 0.470 | 6.06 | 0.944 |
| `swd_inv_4` | A | | 0.926 | 0.466 | 11.8 | 0.921 |
| `swd_inv_8` | A | | 0.914 | 0.466 | 23.4 | 0.910 |
| `swd_mux2tg_1` | A0 | S = 0, A1 = 0 | 2.52 | 1.78 | 8.25 | 2.57 |
| `swd_mux2tg_1` | A1 | S = 1, A0 = 0 | 2.47 | 1.77 | 8.07 | 2.51 |
| `swd_mux2aoi_1` | A0 | S = 0, A1 = 0 | 1.40 | 3.18 | 6.29 | 1.96 |
| `swd_mux2aoi_1` | A1 | S = 1, A0 = 0 | 1.54 | 1.45 | 6.41 | 2.00 |
| `swd_slicecc_1` | A | EN = 1 | 0.573 | 6.37 | 3.54 | 0.636 |
| `swd_slicesg_1` | A | EN = 1 | 0.966 | 4.90 | 7.04 | 1.26 |

The fits hold every stage among equal stages, so tau and g carry an input edge of the stage's own
effort. In a real path a stage that follows a lighter stage is faster, and one that follows a
heavier stage slower. The engine adds `tau s (e_i-1 - e_i)` to stage i, where e is a stage's
effort `g h` and e_0 that of the stage driving the path's input. The term vanishes in a chain of
equal stages and over a path sums to `tau s (e_0 - e_N)`.

### Taper set

The engine builds each taper stage from repeated instances of one of `swd_inv_1`, `_2`, `_4` and
`_8`, never with `m=`. For a stage that should be u unit inverters it tries, for each cell of size
k, the whole counts just below and just above u / k. Of the builds within a factor of 1.25 of u it
takes the least area (from the LEF), then the nearer size. A stage below about 0.8 of a unit has no
build that near and gets one `swd_inv_1`. Slices are rounded to the nearest whole count. The delay
is then predicted for the path as built, with each cell's own g, p and C_in.

### Sizing cases

`tests/cases/sizing.yaml` holds our 20 sizing cases: twelve inverter chains from one `swd_inv_1`
into 20 fF to 2 pF with N free or fixed, and eight paths of `swd_inv_1`, a mux pin, tapers and x1
slices of each topology into 150, 300 and 600 fF. `make sizing-cases` sizes each case, builds it as
a netlist of extracted cells with the side inputs of the mux driven through `swd_inv_1` cells, and
simulates it at tt, one thread a run and the runs side by side. The path's input is driven by
one more `swd_inv_1`, and delay is taken from that input to the load. A case is judged on the mean
of its two edges, and A7 asks for 18 of 20 within 10 %. The CI run of commit 9c5f330 on a clean clone gave 20 of 20:

| case | built, stage by stage | built for exact | engine (ps) | after fall (ps) | after rise (ps) | mean (ps) | ratio |
|---|---|---|---|---|---|---|---|
| `chain_20f` | 1 x swd_inv_1, 1 x swd_inv_2 | 2 for 2.49 | 74.7 | 80.1 | 78.6 | 79.4 | 1.063 |
| `chain_50f` | 1 x swd_inv_1, 1 x swd_inv_2, 3 x swd_inv_2 | 2 for 2.5, 6 for 6.23 | 121.6 | 118.4 | 122.2 | 120.3 | 0.990 |
| `chain_100f` | 1 x swd_inv_1, 3 x swd_inv_1, 1 x swd_inv_8 | 3 for 3.14, 8 for 9.89 | 142.9 | 141.0 | 144.2 | 142.6 | 0.998 |
| `chain_300f` | 1 x swd_inv_1, 3 x swd_inv_1, 1 x swd_inv_8, 4 x swd_inv_8 | 3 for 3.11, 8 for 9.66, 32 for 30 | 199.0 | 191.0 | 188.0 | 189.5 | 0.952 |
| `chain_600f` | 1 x swd_inv_1, 3 x swd_inv_1, 1 x swd_inv_8, 3 x swd_inv_8, 8 x swd_inv_8 | 3 for 2.85, 8 for 8.1, 24 for 23, 64 for 65.6 | 229.2 | 218.8 | 221.4 | 220.1 | 0.960 |
| `chain_1p` | 1 x swd_inv_1, 3 x swd_inv_1, 1 x swd_inv_8, 4 x swd_inv_8, 12 x swd_inv_8 | 3 for 3.15, 8 for 9.93, 32 for 31.3, 96 for 98.7 | 249.9 | 237.0 | 239.2 | 238.1 | 0.953 |
| `chain_2p` | 1 x swd_inv_1, 3 x swd_inv_1, 1 x swd_inv_8, 3 x swd_inv_8, 9 x swd_inv_8, 26 x swd_inv_8 | 3 for 2.92, 8 for 8.54, 24 for 24.9, 72 for 72.9, 208 for 213 | 281.6 | 269.4 | 266.8 | 268.1 | 0.952 |
| `chain_100f_n2` | 1 x swd_inv_1, 3 x swd_inv_2 | 6 for 5.58 | 146.2 | 144.1 | 138.5 | 141.3 | 0.966 |
| `chain_300f_n3` | 1 x swd_inv_1, 1 x swd_inv_4, 5 x swd_inv_4 | 4 for 4.54, 20 for 20.6 | 189.9 | 179.9 | 183.9 | 181.9 | 0.958 |
| `chain_300f_n5` | 1 x swd_inv_1, 1 x swd_inv_2, 3 x swd_inv_2, 2 x swd_inv_8, 4 x swd_inv_8 | 2 for 2.48, 6 for 6.14, 16 for 15.2, 32 for 37.7 | 202.8 | 196.1 | 199.9 | 198.0 | 0.976 |
| `chain_1p_n4` | 1 x swd_inv_1, 1 x swd_inv_4, 2 x swd_inv_8, 9 x swd_inv_8 | 4 for 4.2, 16 for 17.6, 72 for 74.1 | 242.5 | 231.3 | 227.4 | 229.4 | 0.946 |
| `chain_2p_n5` | 1 x swd_inv_1, 1 x swd_inv_4, 3 x swd_inv_4, 5 x swd_inv_8, 21 x swd_inv_8 | 4 for 3.62, 12 for 13.1, 40 for 47.5, 168 for 172 | 274.1 | 256.7 | 259.6 | 258.1 | 0.942 |
| `tg_cc_300f` | 1 x swd_inv_1, 1 x swd_mux2tg_1, 1 x swd_inv_4, 13 x swd_slicecc_1 | 4 for 3.82, 13 slices for 13 | 322.6 | 323.9 | 315.3 | 319.6 | 0.991 |
| `tg_sg_300f` | 1 x swd_inv_1, 1 x swd_mux2tg_1, 1 x swd_inv_4, 9 x swd_slicesg_1 | 4 for 4.55, 9 slices for 9.24 | 326.6 | 324.1 | 325.1 | 324.6 | 0.994 |
| `aoi_cc_300f` | 1 x swd_inv_1, 1 x swd_mux2aoi_1, 1 x swd_inv_4, 14 x swd_slicecc_1 | 4 for 4.72, 14 slices for 14.4 | 322.2 | 335.5 | 311.6 | 323.6 | 1.004 |
| `aoi_sg_300f` | 1 x swd_inv_1, 1 x swd_mux2aoi_1, 3 x swd_inv_2, 10 x swd_slicesg_1 | 6 for 5.61, 10 slices for 10.3 | 322.6 | 334.1 | 318.1 | 326.1 | 1.011 |
| `tg_cc_150f_a1` | 1 x swd_inv_1, 1 x swd_mux2tg_1, 5 x swd_slicecc_1 | 5 slices for 4.73 | 294.8 | 297.6 | 302.0 | 299.8 | 1.017 |
| `aoi_sg_150f_a1` | 1 x swd_inv_1, 1 x swd_mux2aoi_1, 3 x swd_slicesg_1 | 3 slices for 3.49 | 268.1 | 289.0 | 273.2 | 281.1 | 1.049 |
| `tg_sg_600f` | 1 x swd_inv_1, 1 x swd_mux2tg_1, 1 x swd_inv_4, 3 x swd_inv_4, 23 x swd_slicesg_1 | 4 for 3.72, 12 for 13.6, 23 slices for 22.6 | 358.0 | 352.2 | 347.3 | 349.8 | 0.977 |
| `aoi_cc_600f_t2` | 1 x swd_inv_1, 1 x swd_mux2aoi_1, 1 x swd_inv_4, 3 x swd_inv_4, 32 x swd_slicecc_1 | 4 for 3.91, 12 for 11.8, 32 slices for 32.2 | 331.9 | 329.1 | 320.6 | 324.9 | 0.979 |

The chains simulate up to 6 % faster than the engine predicts, except the smallest load
(`chain_20f`), which is 6 % slower. The paths lie between 2 % faster and 5 % slower, the slowest
being the lightest path (`aoi_sg_150f_a1`).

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
| `swd_slicecc_2`, `_4` | block | A EN Z | Z = EN ? A : z | 10.08, 17.76 x 3.78 |
| `swd_slicesg_2`, `_4` | block | A EN Z | Z = EN ? A : z | 9.12, 14.88 x 3.78 |
| `swd_slicetap` | block | A Z (through) | well and substrate ties | 0.96 x 3.78 |
| `swd_sliceend` | block | none | closes NWell at a stack's end | 0.48 x 3.78 |
| `swd_slicecc_mix`, `swd_slicesg_mix` | block | A EN0 EN1 EN2 Z | Z = (EN0 \| EN1 \| EN2) ? A : z | 36.96, 32.64 x 3.78 |
| `swd_stack_cc8`, `swd_stack_sg8` | block | A EN0 to EN7 Z | Z = (EN0 \| ... \| EN7) ? A : z | 52.80, 48.96 x 3.78 |
| `swd_drv_tg_inv2x1_cc4x1_2x1` | block | A0 A1 S EN0 EN1 Z | Z = (EN0 \| EN1) ? (S ? A1 : A0) : z | 36.48 x 3.78 |
| `swd_drv_tg_inv1x3_sg4x1` | block | A0 A1 S EN0 Z | Z = EN0 ? (S ? A1 : A0) : z | 25.92 x 3.78 |
| `swd_drv_aoi_inv4x1_cc4x2` | block | A0 A1 S EN0 EN1 Z | Z = (EN0 \| EN1) ? (S ? A1 : A0) : z | 47.04 x 3.78 |
| `swd_drv_aoi_inv4x1_sg4x1_1x1` | block | A0 A1 S EN0 EN1 Z | Z = (EN0 \| EN1) ? (S ? A1 : A0) : z | 32.16 x 3.78 |

Every cell also has VDD and VSS. The inverters are 1, 2, 4 and 8 fingers of the unit devices
(Wn 0.64 um, Wp 1.24 um, L 0.13 um), and `swd_inv_1` is the characterisation reference.
`swd_mux2tg_1` passes A0 or A1 through transmission gates into an output inverter, and
`swd_mux2aoi_1` is one AOI22 gate. Both make SB inside and take S on a Metal2 stripe, and
`doc/muxes.md` describes their floorplans, sizes and areas.
`swd_slicecc_1` is the clocked-CMOS output slice and `swd_slicesg_1` the split-gate slice, both
drawn on the kit's row with their wells tied inside, each on its own pitch. Slices join by abutment
on the A track (Metal2) and the Z strap (Metal3), and each keeps its own EN track (Metal2). The
`_1x2` cells are two slices side by side, so that sign-off sees each slice abut itself.
`_2` and `_4` scale a slice's final stage and predriver by 2 and 4 and keep one enable inverter.
A stack of slices starts and ends with an end cap and a tap slice, and the tap carries A and Z
through, so it may also sit between slices. The stack builder draws such rows: the `_mix` cells
hold end cap, tap, x1, x2, x4, tap and end cap, so that sign-off sees every kind of junction, and
the `_stack_*8` cells hold eight x1 slices for the pitch deck. `doc/slices.md` describes the slices, how
their final stages were sized to the same drive, and the tap and end cap.

## Drivers

A driver is one row of end cap, tap, mux, taper inverters, slices, tap and end cap, with the front
end wired on Metal2 into the slices' A track and the Z strap across the slices. `swidri driver NAME`
draws a driver of `cells/drivers.yaml` and writes its CDL (from the members' schematics), Verilog,
LEF and record. The record holds the driver's own sense (A0 to Z), its sense from the bench
inverter's input, the level at the bench input of S that selects A0, and the enable pins with their
active level, and every bench reads them. `swidri driver --pair tg_sg --size 4` prints the engine's
least-area driver of x4 slices within the locked delay target, and `--pair` with `--taper` and
`--slice` describes any other driver. A driver's name holds every stage, so
`swd_drv_tg_inv1x3_sg4x1` is the TG mux, three `swd_inv_1` and one x4 split-gate slice.
`cells/drivers.yaml` is the one list of drivers, which the Makefile reads. Its four `swd_drv_*`
cells are the pairs' ranking points. `kit_drv_mux2_ebufn8x2`, the kit baseline, is a
netlist of extracted kit cells only. `swidri driver-delay` runs the study's delay bench on any
driver, by name or by its stages, at a given corner and load, and prints its area beside the
delays. `swidri study-figures` measures every figure of the study on each driver at tt and ss: the
worst of eight edges, tr and tf, the PRBS7 data rate and the energy per bit, leakage and off-state
capacitance, with the analytic (5), (8) and (9) beside. In `signoff/blocks.toml` the bench named
`driver` runs the delay bench on the driver that `[vars] top` names, for the locked delay row, and
the other pairs' drivers have stretch rows. `swidri sweep` runs each pair's slice counts and sizes
on netlists of extracted cells (`--scheduler ADDRESS` puts the points on a Dask distributed
cluster), and `swidri rank` draws each pair's boundary and ranks the drawn drivers. The least
area within 350 ps is the TG mux with the split-gate slice. `make sweep-check` simulates one
committed sweep point of each pair again. `doc/study.md` describes the generator, the benches, the
sweep, the ranking and the figures.

## Code

The Python of `src/swidri/` runs as `swidri COMMAND` (`python -m swidri` from the tree). Every
ngspice deck we write takes its corner, the kit's model lines, the ports of a subcircuit, its
instance lines and its input ramps from one module, `spice.py`.

| module | job |
|---|---|
| `spice.py` | deck helpers: a locked corner with the kit's Liberty name, the model lines of a corner, the ports of a subcircuit in any netlist, an instance line by port name, the straight ramp |
| `kit.py` | the process kit, the row template and the cell catalogue, read at run time |
| `layout.py` | runs the KLayout macros of `layout/` that draw each cell |
| `lef.py` | LEF abstracts from the drawn GDS, and a cell's area from its LEF |
| `verilog.py` | functional Verilog models from the cell catalogue, with specify delays from the Liberty |
| `liberty/` | characterisation (`characterise.py`), Liberty text (`syntax.py`), the kit beside ours and the tables between grid points (`compare.py`), our three-state check (`check.py`) |
| `runner.py` | ngspice runs, one folder and one thread each, side by side |
| `params.py`, `efforts.py` | the sizing engine's SG13G2 parameters and the cells' logical efforts, measured in ngspice |
| `sizing.py`, `cases.py` | the sizing engine, and its 20 sizing cases simulated again |
| `block.py` | the routed block's worst path through our cells, OpenSTA against ngspice |
| `driver.py`, `study.py`, `prbs.py`, `analytic.py`, `sweep.py` | the driver generator and its records; the study's benches; PRBS7 with its judge and rate search; the analytic (5), (8) and (9) and the Liberty's hand figures; the sweep, the drawn boundary, the ranking and the plot |
| `pending.py` | reads `signoff/pending` for our own checks |
| `cli.py` | the `swidri` command |

## Tools

The machine must provide:

- Python 3.11 (the Makefile calls `python3.11`; set `PYTHON` to use another)
- KLayout 0.30 (`klayout`)
- Magic and netgen
- OpenROAD-flow-scripts with its ihp-sg13g2 platform at `$FLOW_HOME`, and OpenROAD, Yosys and
  OpenSTA (`sta`) on PATH
- ngspice (with the kit's OSDI models, loaded through its `.spiceinit`)
- Icarus Verilog (`iverilog` and `vvp`), which runs the muxes' Verilog models with their specify paths
- the IHP SG13G2 process kit under `$PDK_ROOT/ihp-sg13g2`
- `signoff`, the sign-off command, which judges DRC, abutment, LVS, extraction, LEF, originality,
  the routed block, logic, Liberty, the arcs re-simulated from it and the planted faults

`.ci/run` checks that each of these is present and stops with a message naming any that is not.

## Sign-off

Two configurations are signed off, each with its own locked limits:

| configuration | cells | locked limits |
|---|---|---|
| `signoff/swidri.toml` | the row cells, slices, taps, end caps and two-slice arrays, the routed block, and the committed views that `[[rebuilt]]` compares | `signoff/swidri.limits.toml`: corners and the seven acceptance faults |
| `signoff/blocks.toml` | the 8-slice and mixed stacks and the drawn drivers | `signoff/blocks.limits.toml`: the same corners and the study's delay target |

Each run ends with one verdict line. Only a last line of `SIGNOFF PASS` means
the library is signed off. `SIGNOFF OPEN` means that everything that failed is listed in
`signoff/pending`, with its reason, and is not yet done. Nothing is released while that list holds
a row.

## CI

`.ci/run` takes a clean clone from set-up to sign-off: it installs what it uses, checks for the
tools above, and runs the stages setup (`make venv`), build (`make -j$(nproc) gds lef params
efforts`), sizing, lib, block, pitch and test (`make test`). Each stage prints its wall and CPU
seconds, each step of `make test` does the same, and the run fails past 100 CPU-minutes. The
list of `signoff/pending` is printed at the end however the run ends. `doc/ci.md` holds the timed
runs, what was changed to save time and what each change moved.

Runs of a clean clone of 6be540c, with the study's benches, sweep check and ranking drivers: on 8
cores 91.7 CPU-minutes and 19 min 24 s; under `taskset -c 0,1` 84.7 CPU-minutes and 45 min 32 s.
Both passed. The `ci:budget` row of `signoff/pending` says how much is left under the gate.
