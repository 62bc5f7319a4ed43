# The driver study

A segmented driver is one row of abutted cells: an end cap, a tap, the 2:1 mux, the taper
inverters, the output slices, a tap and an end cap. The study asks which of the four pairs of mux
(TG or AOI22) and slice (clocked CMOS or split gate) meets the locked delay target into 300 fF in
the least area once the row is drawn and extracted, and it sets the kit's own cells beside them.
The answer, from drawn and extracted rows at tt: the TG mux with the split-gate slice,
`swd_drv_tg_inv1x3_sg4x1` at 97.98 um2, 10 % below the kit's best case (The ranking on drawn
drivers, below). This page describes the generator that draws a driver, the benches, the sweep,
the ranking and every figure of the four ranking points and the kit baseline at tt and ss.

## The driver generator

`swidri driver` builds a driver from a pair, a list of taper stages and a list of slices. A taper
stage is written as repeated instances of one inverter of the taper set (`3 x swd_inv_1`), never
with `m=`. Slices may mix sizes, but every slice must be of the pair's topology. The drivers we
keep are named in `cells/drivers.yaml`, and `swidri driver NAME` writes their views:

| option | view |
|---|---|
| `--gds` | the layout, drawn by `layout/driver.rb` from the members' own macros |
| `--cdl` | the schematic, from the members' subcircuits in `cells/` (never from the layout) |
| `--verilog` | a functional model with the driver's sense and three-state condition |
| `--lef` with `--layout` | the LEF abstract, read from the drawn GDS as for every other cell |
| `--record` | the record below, as JSON |

A driver's name holds every stage: the mux, one token for each taper stage and a size and count
for each run of equal slices, `swd_drv_<mux>[_inv<size>x<count>...]_<slice><size>x<count>[_...]`.
For example, `swd_drv_tg_inv1x3_sg4x1` is the TG mux, three `swd_inv_1` in one stage and one x4
split-gate slice, and `swd_drv_tg_cc4x2_1x1` is the TG mux straight into two x4 and one x1 clocked
slice. Two drivers of different stages can never share a name. The kit baseline is named the same
way after `sg13g2_mux2_1`, `kit_drv_mux2[_inv<size>x<count>...]_ebufn<size>x<count>`.

`cells/drivers.yaml` is the one list of drivers. The Makefile reads its names, and
`tests/test_driver.py` names any drawn driver that is missing from `signoff/blocks.toml` or has no
committed CDL, LEF or Verilog. Reading the file refuses a name given twice, and the generator
refuses a name whose committed CDL holds other stages. A `swidri driver` call refuses what it can
before it writes anything, and a failure after that removes every view the call wrote.

### Layout

The members are placed left to right at their own widths, so the driver's area is its placement
boundary, the sum of the members' widths times the 3.78 um row. The row cells' pins and the
slices' A track become inner nets and lose their labels, and each slice's EN becomes EN0, EN1, ...
from the left. The tap at the front end holds ties only, since nothing there needs A or Z carried
through.

The front end is wired on Metal2, which none of the inverters uses. The last net, from the last
taper stage (or the mux) into the slices, runs on the slices' A track at y = 3.04 um, and the
nets before it alternate between that height and a low line at y = 0.80 um, so that the stubs a
net drops to the next stage's inputs never cross the line of the net after it. An output takes a
via where the line crosses its Metal1 bar. The AOI22 mux's Y lies low in the cell and its S line
crosses the cell at mid-height, so where Y must reach the upper line the wire runs along to a jog
one Metal2 space right of the S line, inside the mux. The Z strap (Metal3) runs across the slices
and the right-hand tap.

| pin | layer | meaning |
|---|---|---|
| A0, A1 | Metal1 | data inputs, in the mux |
| S | Metal2 | select, the mux's stripe |
| EN0, EN1, ... | Metal2 | one enable a slice, active high |
| Z | Metal3 | output strap |
| VDD, VSS | Metal1 | rails |

### Records

Every bench reads a driver's record instead of assuming a sense or a level (DR1, DR7, DR18).

| field | meaning |
|---|---|
| `own_sense` | A0 to Z, which the Verilog function follows |
| `bench_sense` | from the bench inverter's input to Z, the inverse of `own_sense` |
| `select_at_bench` | the level at the bench input of S that selects A0, and A1 |
| `enable_pins`, `enable_active` | EN0, EN1, ... active at 1 for our slices; TE_B0, ... active at 0 for the kit's ebufn |
| `stages_from_bench` | N from the bench inverter to Z, the slice counting two |
| `area_um2` | the placement boundary, or for the kit the sum of its cells' LEF areas |

A path's sense is the product of its cells' own senses (DR19), read from `cells/library.yaml` for
our cells and from the functions of the kit's typical Liberty for kit cells. Our muxes invert and
`sg13g2_mux2_1` does not, so a baseline of `swd_inv_1`, `sg13g2_mux2_1`, two inverters and an
ebufn has six stages and still inverts from the bench.

### The kit baseline

The baseline is built from the same description as a netlist only: `sg13g2_mux2_1`, the
`sg13g2_inv_*` tapers and K `sg13g2_ebufn_*` with TE_B low, each as `signoff extract` writes it,
joined by ideal wires. Its area is the sum of the cells' areas in the kit's LEF. This is the kit's
best case, with no taps, end caps or wiring between cells, and no kit cell is copied or renamed.

## The engine's first drivers

The sweep started from four drawn drivers that the engine picked. `swidri driver --pair PAIR --size 4` asks the engine for a driver of x4 slices into 300 fF. For
each taper count the equal-effort path gives the slice count, the tapers are sized again into the
slices as rounded, and every slice count up to that is tried. Of these the engine keeps the least
area of cells that it predicts within the locked 350 ps. The x1 slice's fitted g and p stand in for
the x4 slice, whose predriver scales with its final stage, and C_in is the x4 slice's own from the
tt Liberty. The four results were drawn and are sweep points now: of them only
`swd_drv_tg_inv1x3_sg4x1` remained a ranking point. The drivers of `cells/drivers.yaml` are signed
off as blocks by `signoff/blocks.toml`, together with the 8-slice and mixed stacks, and CI runs that
configuration whole (`make blocks`). It has its own locked limits, which hold the delay target, and
no fault of its own (`doc/ci.md`).

`swidri driver-delay` takes any driver, by name or by its stages (`--pair`, `--taper`, `--slice`,
as for `swidri driver`), at any locked corner (`--corner`) and load (`--load`), and prints the area
beside the delays. A drawn driver needs its extracted netlist and its LEF, from `build/lef/` where
it was just drawn and otherwise from `lef/`.

| driver | tapers | slices | area (um2) | cells alone (um2) | engine (ps) |
|---|---|---|---|---|---|
| `swd_drv_tg_cc4x1` | none | 1 x `swd_slicecc_4` | 92.5 | 81.6 | 332.4 |
| `swd_drv_tg_inv1x3_sg4x1` | 3 x `swd_inv_1` | 1 x `swd_slicesg_4` | 98.0 | 87.1 | 330.4 |
| `swd_drv_aoi_cc4x1` | none | 1 x `swd_slicecc_4` | 99.8 | 88.9 | 328.9 |
| `swd_drv_aoi_sg4x1` | none | 1 x `swd_slicesg_4` | 88.9 | 78.0 | 333.2 |
| `kit_drv_mux2_ebufn8x2` (kit, netlist) | none | 2 x `sg13g2_ebufn_8` | 108.9 | 108.9 | |

The study ranks on the area column, the placement boundary of the row (the LEF SIZE), which is
the same measure as the kit's LEF SIZE that the baseline adds up. It holds the two end caps and two
taps (10.9 um2) that the cells-alone column leaves out. signoff reports a larger `area_um2`, the
bounding box of the whole layout, which the rails and the NWell overhang make 4.39 um tall where the
row is 3.78 um: 113.79 um2 for `swd_drv_tg_inv1x3_sg4x1` against its 97.98 um2 (`signoff run signoff/blocks.toml` in
the work tree of the commit that renamed the drivers). The front-end wiring costs no area, since it runs over the
cells. The engine's figure is its delay of the path as built from extracted cells, without the driver's
own wiring, which the sizing cases set beside the mean of the two edges. Against the worst of the
eight edges below at tt it is 5 to 13 % low.

For comparison, drivers built by hand from the extracted cells as netlists, on the same bench
(the study's starting figures, before any driver was drawn; no taps, end caps or wiring):

| pair | least-area cells at max(tPHL, tPLH) <= 350 ps | area (um2) | tPHL / tPLH (ps) |
|---|---|---|---|
| TG + split gate | `swd_mux2tg_1`, 1 x `swd_slicesg_4` | 70.8 | 349.7 / 349.5 |
| TG + clocked | `swd_mux2tg_1`, `swd_slicecc_4`, `swd_slicecc_1` | 105.2 | 317.8 / 342.7 |
| AOI22 + split gate | `swd_mux2aoi_1`, `swd_inv_4`, `swd_slicesg_4`, `swd_slicesg_1` | 110.7 | 341.7 / 331.7 |
| AOI22 + clocked | `swd_mux2aoi_1`, `swd_inv_2`, `swd_slicecc_4`, `swd_slicecc_2` | 134.3 | 329.9 / 343.4 |
| kit | `sg13g2_mux2_1`, 2 x `sg13g2_ebufn_8` | 108.9 | 325.5 / 330.7 |

Our run of the same kit baseline gives 334.7 / 334.1 ps with A0 selected and A1 high against the
325.5 / 330.7 ps of the hand-built netlist. The hand-built runs did not record how the A0 bench
input was driven, so the 3 to 9 ps between the two are not explained here.

## The benches

Every bench puts the driver on its own supply (`vdd`) with 300 fF on Z, and drives A0, A1 and S
each through two `swd_inv_1` on a second supply (`vbench`), so both supplies are metered apart
(DR15). The first inverter shapes the edge and the second drives the mux, so a source at the bench
holds the level that the mux sees, and the edge at the bench input (`a0_in`, `a1_in`, `s_in`) is a
real inverter's. Delays are taken from that input. The netlists are the ones `signoff extract`
writes, and `src/swidri/study.py` writes each deck's `bench.inc` and `run.inc` from the driver's record.

| bench | deck | what it runs | figures |
|---|---|---|---|
| delay | `benches/study/delay.sp` | one transient of eleven 2.5 ns windows: A0 selected with A1 at 0 and at 1, then A1 selected with A0 at 0 and at 1, each input rising and falling, and three edges that set up the next state | tPHL and tPLH, the worst of the four edges of each kind from the bench input's 50 % to Z's 50 %; tf and tr, the worst 80 to 20 % and 20 to 80 % times of Z |
| PRBS7 | `benches/study/prbs.sp` | the 127 bits of x^7 + x^6 + 1 from the all-ones seed, A0 carrying the even bits and A1 the odd ones at half rate, S at the bit rate | the data rate and the energy per bit |
| off-state | `benches/study/off.sp` | every slice disabled, A0 and A1 low with A0 selected, operating points with Z held at 0, at VDD and floating | the VDD current and the current of Z's holding source in each held state |
| off-state capacitance | `benches/study/offcap.sp` | every slice disabled, Z ramped from 0 to VDD and back in 100 ps by a source | charge over swing, the mean of both ramps |

The delay bench checks that Z sits at the level the record's sense gives at the end of every
window, and that each crossing follows its own input edge inside its window, so a wrong sense or
an edge that never settles fails the run. The AOI22 mux is where the side state counts (DR16): at
tt the engine's first AOI22 and clocked driver (`swd_drv_aoi_cc4x1`, in c156671) rises in 327.7 to
377.3 ps over the four states, while the TG mux moves by 3 ps at most.

### Check of the delay bench

`tests/test_study.py::test_bench_beside_the_liberty_of_its_cells` runs the bench on the TG mux
straight into one x4 clocked slice (`swd_drv_tg_cc4x1`) and adds up the tt Liberty delays of its cells along the path (swd_inv_1, A0 of
swd_mux2tg_1, swd_slicecc_4), each read at the next cell's pin capacitance with the slew of the
stage before and 300 fF on the slice. In the work tree of e77386f the sum was 364.4 ps rising and
329.4 ps falling, against 357.9 and 328.5 ps on the drawn row with A0 selected and A1 high. The test
now runs the eight-edge bench on the cells joined by ideal wires, which gives 356.3 and 326.9 ps as
the worst of each kind. The test asks for 10 % on each edge and
for the slower edge on the same side, so a lost factor of 2 or a swapped pair of edges fails it.

### Data rate

A data input changes a quarter period after S leaves it, so it has settled for three quarters of a
period when S selects it again. A bit k passes when Z reaches its side of VDD/2 at some instant of
its window kT + L to (k + 1)T + L (DR21), and the rate is the highest at which all 127 bits pass.
L is the mean of Z's rising and falling latencies from the bit boundary to Z's VDD/2 crossing, on
the first 16 bits of the pattern at a quarter of the rate of (8) (DR22). The search runs half and
twice the rate of (8) first. Where the low end fails the rate is below the range, where the high end
passes it is above, and neither is reported as a number. Otherwise it bisects geometrically until
the two rates lie within 2 %, at most 12 runs. At ss the search starts from the tt bracket where
that bracket lies inside the ss range, and confirms both its ends. The energy per bit is the
driver supply's energy over the 127 bits of the search's last passing run, so it is the energy at
the rate found (DR25). `src/swidri/prbs.py` holds the pattern, the judge, the latency and the search.

### Analytic figures

(5), (8) and (9) stand beside the measured figures and are compared, not gated.

| figure | as computed here |
|---|---|
| (5) | tau N (F^(1/N) + p_inv), with N the stages from the bench input (`stages_from_bench`) and F = 300 fF over the input capacitance of `swd_inv_1` |
| (8) | 0.5 J_D,n W_n,N / (VDD (C_mod + C_p W_n,N (1 + beta))), with W_n,N the NMOS width on Z over every slice and beta that of the final stage |
| (9) | VDD^2 ((32/127)(C_mod + C_p sum of Wn + Wp of the data devices) + C_p sum of Wn + Wp of the mux's select devices), since Z and every data node charge on 32 of the 127 bits and one of the mux's S nodes on every bit (DR26) |

(5) knows only N and F, so every driver without tapers gets the same 226 ps. The clocked slice and
the kit's ebufn have a series stack on Z, and (8) counts the device next to Z as if it drove alone,
which flatters them against the split-gate slice by about 2. The engine's tau, p_inv, C_p and J_D,n
are measured at tt only, so the ss columns use them with the ss supply (`sizing:params_ss`).

### Checks of the figures

Each kind of figure that signoff does not simulate is set once beside a hand figure from the
Liberty or a second simulation, tightly enough that a factor of 2 or a swapped edge fails. The
tests are in `tests/test_study_figures.py` and run at tt on `swd_drv_tg_cc4x1`, the TG mux straight
into one x4 clocked slice, as its cells joined by ideal wires, so they need no drawn driver. The
figures are from the work tree of 6be540c; the same tests on the drawn row of
c156671 gave 144.8 fJ, 593 pA, 24.0 fF and 201.1 / 147.3 ps.

| figure | second figure | tolerance | bench | second |
|---|---|---|---|---|
| energy per bit at 3 Gb/s | 300 fF and the slices' Z capacitance at 32/127, the next stages' input capacitance at 32/127, the cells' internal energy per data transition at 64/127 and the mux's S energy once a bit (`analytic.energy_hand`) | 0.7 to 1.45, which leaves out 2 and 0.5 times the bench figure | 144.7 fJ | 156.6 fJ |
| leakage, Z floating | the cells' Liberty leakage in the same state (`analytic.leakage_hand`) | 0.75 to 1.33 | 593 pA | 593 pA |
| one disabled `swd_slicesg_4` with Z at VDD and at 0 | its final NMOS and PMOS alone, off, as extracted with their diffusion areas | 0.75 to 1.33 | 97.6 / 333.6 pA | 97.6 / 333.6 pA |
| off-state capacitance | the slices' Liberty Z capacitance (`analytic.offstate_capacitance_hand`) | 0.8 to 1.25 | 23.79 fF | 23.79 fF |
| tr and tf | the slices' transition tables at their share of 300 fF and the slew of the stage before (`analytic.transition_hand`) | 15 %, and the slower edge on the same side | 201.0 / 147.3 ps | 201.1 / 147.2 ps |
| the rate | one run at 1.1 times the rate found, which must fail a bit | | every driver and corner with a rate found | each run failed three bits or more, first the isolated bits after the long runs (13, 25 and 41 for `swd_drv_tg_cc4x1` at tt) |

The disabled slice first came out at half its final NMOS, when the NMOS stood alone as a schematic
device. The difference is the drain's diffusion, which the kit's pre-layout estimate makes larger
than the extracted one, so the second simulation takes the extracted device lines.

## The sweep

`swidri sweep` runs, for each pair, four families of slices in rising strength from one slice
upwards: x1 only, x2 only, x4 only, and mixes of sizes largest first (x2 + x1, x4 + x1, x4 + x2,
x4 + x2 + x1, x4 + x4 + x1 and so on). The kit baseline runs the same four families over
`sg13g2_ebufn_2`, `_4` and `_8`. At every point the engine sizes the taper again for those slices
(`driver.tapers_for`: every taper count from none to six, built of repeated `swd_inv_*`, the fastest
prediction kept; the kit has none). Each point is one run of the delay bench at tt into 300 fF on
the driver's cells as `signoff extract` writes them, joined by ideal wires, so it lacks the row's
own wiring. Its area is the placement boundary that its row would have, the sum of its members'
LEF widths over the 3.78 um row. A family runs until two points past its first point that meets
350 ps, and the families run side by side, one point of each a round, one thread a run. Every
finished point is written to the CSV at once, so a sweep that stops resumes where it stood.
`--scheduler ADDRESS` runs the points on a Dask distributed cluster instead of the local pool.

The sweep in the work tree of 6be540c ran 119 points in 450 s and 19
CPU-minutes on six cores, and `doc/sweep.csv` holds them. A family whose first point meets the
target already is unfinished, and one that never meets it is listed:

| pair | family | points | last miss | first meet |
|---|---|---|---|---|
| TG, clocked | x4 | 4 | `swd_drv_tg_cc4x1`, 92.5 um2, 356.3 ps | `swd_drv_tg_inv1x3_cc4x2`, 176.0 um2, 331.9 ps |
| TG, clocked | x2 | 5 | `swd_drv_tg_cc2x2`, 101.6 um2, 352.9 ps | `swd_drv_tg_inv2x1_cc2x3`, 147.0 um2, 335.3 ps |
| TG, clocked | x1 | 7 | `swd_drv_tg_cc1x4`, 119.8 um2, 359.5 ps | `swd_drv_tg_inv2x1_cc1x5`, 150.6 um2, 347.8 ps |
| TG, clocked | mix | 4 | `swd_drv_tg_cc2x1_1x1`, 87.1 um2, 379.9 ps | `swd_drv_tg_inv2x1_cc4x1_1x1`, 123.4 um2, 349.1 ps |
| TG, split gate | x4 | 3 | none: its first point meets, so this family is unfinished | `swd_drv_tg_inv1x3_sg4x1`, 98.0 um2, 345.3 ps |
| TG, split gate | x2 | 4 | `swd_drv_tg_sg2x1`, 59.9 um2, 427.8 ps | `swd_drv_tg_inv1x3_sg2x2`, 110.7 um2, 347.6 ps |
| TG, split gate | x1 | 7 | `swd_drv_tg_inv1x3_sg1x4`, 128.8 um2, 356.2 ps | `swd_drv_tg_inv4x1_sg1x5`, 145.2 um2, 337.2 ps |
| TG, split gate | mix | 4 | `swd_drv_tg_inv1x3_sg2x1_1x1`, 98.0 um2, 379.8 ps | `swd_drv_tg_inv1x3_sg4x1_1x1`, 119.8 um2, 332.8 ps |
| AOI22, clocked | x4 | 4 | `swd_drv_aoi_cc4x1`, 99.8 um2, 375.1 ps | `swd_drv_aoi_inv4x1_cc4x2`, 177.8 um2, 337.3 ps |
| AOI22, clocked | x2 | 6 | `swd_drv_aoi_cc2x3`, 147.0 um2, 358.8 ps | `swd_drv_aoi_inv4x1_cc2x4`, 196.0 um2, 332.1 ps |
| AOI22, clocked | x1 | 9 | `swd_drv_aoi_cc1x6`, 174.2 um2, 368.8 ps | `swd_drv_aoi_inv4x1_cc1x7`, 208.7 um2, 339.5 ps |
| AOI22, clocked | mix | 7 | `swd_drv_aoi_cc4x1_2x1_1x1`, 161.5 um2, 362.5 ps | `swd_drv_aoi_inv4x1_cc4x2_1x1`, 201.4 um2, 334.1 ps |
| AOI22, split gate | x4 | 4 | `swd_drv_aoi_inv4x1_sg4x1`, 99.8 um2, 357.0 ps | `swd_drv_aoi_inv4x1_sg4x2`, 156.0 um2, 331.5 ps |
| AOI22, split gate | x2 | 5 | `swd_drv_aoi_inv4x1_sg2x2`, 112.5 um2, 362.3 ps | `swd_drv_aoi_inv4x1_sg2x3`, 147.0 um2, 342.0 ps |
| AOI22, split gate | x1 | 8 | `swd_drv_aoi_inv4x1_sg1x5`, 152.4 um2, 353.8 ps | `swd_drv_aoi_inv4x1_sg1x6`, 174.2 um2, 347.5 ps |
| AOI22, split gate | mix | 4 | `swd_drv_aoi_sg2x1_1x1`, 88.9 um2, 396.1 ps | `swd_drv_aoi_inv4x1_sg4x1_1x1`, 121.6 um2, 345.4 ps |
| kit | x8 | 4 | `kit_drv_mux2_ebufn8x1`, 63.5 um2, 422.4 ps | `kit_drv_mux2_ebufn8x2`, 108.9 um2, 345.1 ps |
| kit | x4 | 7 | `kit_drv_mux2_ebufn4x4`, 127.0 um2, 353.5 ps | `kit_drv_mux2_ebufn4x5`, 154.2 um2, 349.7 ps |
| kit | x2 | 16 | every point misses, up to 16 x `sg13g2_ebufn_2` (402.9 ps) | none |
| kit | mix | 7 | `kit_drv_mux2_ebufn8x1_4x1_2x1`, 108.9 um2, 356.7 ps | `kit_drv_mux2_ebufn8x2_2x1`, 127.0 um2, 344.7 ps |

The TG and split-gate x4 family is unfinished, since one x4 slice is its smallest point, but the
pair's boundary is bracketed by its x2 and mix families, whose first points miss. Sixteen
`sg13g2_ebufn_2` in parallel never reach 350 ps: the kit's mux alone drives their inputs.

## The ranking on drawn drivers

The sweep's netlists lack the driver's own wiring, and the least-area point always has the least
margin (DR23). `swidri rank` therefore draws each pair's points that meet the target as netlists,
least area first, with the generator of `swidri driver`, extracts each with `signoff extract`, and
runs the delay bench on the extracted row. It stops at the first drawn point that meets, which is
the pair's ranking point, and draws the last miss of that point's family as well. The kit baseline
is a netlist of kit cells and ranks on its netlist points. The least area among the ranking points
is the winner, with equal areas ordered by the smaller delay and then by name. `doc/sweep_drawn.csv`
holds the drawn points of the run that ranked them:

| pair | drawn point | netlist (ps) | drawn (ps) | area (um2) | |
|---|---|---|---|---|---|
| TG, clocked | `swd_drv_tg_inv2x1_cc4x1_1x1` | 349.1 | 351.4 | 123.38 | misses once drawn |
| TG, clocked | `swd_drv_tg_inv2x1_cc4x1_2x1` | 338.5 | 340.8 | 137.89 | ranking point |
| TG, clocked | `swd_drv_tg_cc2x1_1x1` | 379.9 | 381.7 | 87.09 | last miss of its family |
| TG, split gate | `swd_drv_tg_inv1x3_sg4x1` | 345.3 | 349.9 | 97.98 | ranking point, the winner |
| AOI22, clocked | `swd_drv_aoi_inv4x1_cc4x2` | 337.3 | 339.3 | 177.81 | ranking point |
| AOI22, clocked | `swd_drv_aoi_cc4x1` | 375.1 | 377.3 | 99.79 | last miss of its family |
| AOI22, split gate | `swd_drv_aoi_inv4x1_sg4x1_1x1` | 345.4 | 347.4 | 121.56 | ranking point |
| AOI22, split gate | `swd_drv_aoi_sg2x1_1x1` | 396.1 | 398.7 | 88.91 | last miss of its family |
| kit (netlist) | `kit_drv_mux2_ebufn8x2` | 345.1 | | 108.86 | ranking point |

The drawn rows are 2 to 5 ps slower than their netlists, and the TG and clocked pair shows why the
ranking is made on drawn drivers: its least-area netlist point meets by 0.9 ps and misses by 1.4 ps
once drawn. The ranking, least area first:

| rank | pair | driver | area (um2) | tPHL / tPLH at tt (ps) |
|---|---|---|---|---|
| 1 | TG, split gate | `swd_drv_tg_inv1x3_sg4x1` | 97.98 | 345.7 / 349.9 |
| 2 | kit (best case, cells only) | `kit_drv_mux2_ebufn8x2` | 108.86 | 345.1 / 341.2 |
| 3 | AOI22, split gate | `swd_drv_aoi_inv4x1_sg4x1_1x1` | 121.56 | 347.4 / 339.3 |
| 4 | TG, clocked | `swd_drv_tg_inv2x1_cc4x1_2x1` | 137.89 | 313.0 / 340.8 |
| 5 | AOI22, clocked | `swd_drv_aoi_inv4x1_cc4x2` | 177.81 | 323.7 / 339.3 |

The TG mux with the split-gate slice gives the least area: 10 % below the kit's best case, which
has no taps, end caps or wiring, and 19 to 45 % below the other pairs. The split-gate slice wins
with either mux, since it drives Z through one device where the clocked slice drives through a
stack of two. Its margin at the target is the smallest of the four (0.15 ps), as the least-area
point's always is, and the locked row judges it at every landing.

The four ranking points are the drivers of `cells/drivers.yaml`, signed off in
`signoff/blocks.toml`, whose `[vars] top` names the winner for the locked delay row, while the other
three stand as stretch rows. `tests/test_driver.py::test_each_driver_is_its_pairs_ranking_point`
holds the file to the committed rows, and `tests/test_sweep.py` tests the ranking with unequal
areas in both orders, equal areas, a point just past the target and no point that meets it.

![Area against delay](study_area_delay.png)

`doc/study_area_delay.png` is written by `swidri study-plot` from `doc/sweep.csv` and
`doc/sweep_drawn.csv`: every netlist point as a dot and every drawn point as a ring, by pair, with
the target dashed.

`make study` runs all of this from a fresh clone into `build/study/` and prints the ranking, and
`make study-report` copies the sweep, its drawn points and the plot into `doc/`. CI does not sweep.
`make sweep-check` simulates one committed point of each pair again (the first of its family of
largest slices) and holds its tPHL and tPLH to its row within 2 %, so a changed cell cannot leave
a stale sweep behind.

## Figures

Both tables are from `swidri study-figures --jobs 5` on the four ranking points and the kit baseline,
in the work tree of 6be540c, 300 fF on Z. Area is the placement boundary, and
for the kit the sum of its cells' LEF SIZE. Leakage is with every slice disabled, and Z's source
current is what that source gives into Z, so it is negative where Z is held at 0 and the final PMOS
leaks into it. The ratios are measured over analytic.

### tt (1.2 V, 25 C)

| driver | area (um2) | tPHL (ps) | tPLH (ps) | tf (ps) | tr (ps) | rate (Gb/s) | energy (fJ/bit) | leakage VDD, Z at 0 / 1 (nA) | leakage Z, at 0 / 1 (nA) | C off (fF) | (5) (ps) | ratio | (8) (Gb/s) | ratio | (9) (fJ/bit) | ratio |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| `swd_drv_tg_inv2x1_cc4x1_2x1` | 137.89 | 313.0 | 340.8 | 105.4 | 143.6 | 6.38 | 132.0 | 1.05 / 0.78 | -0.27 / 0.29 | 36.1 | 234 | 1.45 | 7.03 | 0.91 | 143.2 | 0.92 |
| `swd_drv_tg_inv1x3_sg4x1` | 97.98 | 345.7 | 349.8 | 151.6 | 178.1 | above 5.00 | 113.5 | 0.95 / 0.62 | -0.33 / 0.10 | 13.0 | 234 | 1.49 | 2.50 | - | 129.3 | 0.88 |
| `swd_drv_aoi_inv4x1_cc4x2` | 177.81 | 323.7 | 339.3 | 84.8 | 118.0 | 6.09 | 173.3 | 1.52 / 1.16 | -0.36 / 0.39 | 47.7 | 234 | 1.45 | 9.10 | 0.67 | 158.8 | 1.09 |
| `swd_drv_aoi_inv4x1_sg4x1_1x1` | 121.56 | 347.4 | 339.3 | 124.4 | 145.1 | 5.69 | 127.7 | 1.29 / 0.88 | -0.42 / 0.12 | 16.8 | 234 | 1.48 | 3.10 | 1.83 | 139.1 | 0.92 |
| `kit_drv_mux2_ebufn8x2` | 108.86 | 345.1 | 341.2 | 118.3 | 166.8 | 5.54 | 113.1 | 0.89 / 0.38 | -0.51 / 0.23 | 38.1 | 226 | 1.53 | 5.91 | 0.94 | 136.7 | 0.83 |

The rate of `swd_drv_tg_inv1x3_sg4x1` at tt is above its search range, since every bit passed at
5.00 Gb/s, twice its (8). Its energy per bit is that of the 5.00 Gb/s run. It stands in
`signoff/pending` as `study:rate_tg_sg`.

### ss (1.08 V, 125 C)

| driver | area (um2) | tPHL (ps) | tPLH (ps) | tf (ps) | tr (ps) | rate (Gb/s) | energy (fJ/bit) | leakage VDD, Z at 0 / 1 (nA) | leakage Z, at 0 / 1 (nA) | C off (fF) | (5) (ps) | ratio | (8) (Gb/s) | ratio | (9) (fJ/bit) | ratio |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| `swd_drv_tg_inv2x1_cc4x1_2x1` | 137.89 | 509.7 | 544.4 | 173.4 | 222.9 | 3.97 | 106.0 | 7.26 / 2.48 | -4.78 / 2.11 | 36.9 | 234 | 2.32 | 7.82 | 0.51 | 116.0 | 0.91 |
| `swd_drv_tg_inv1x3_sg4x1` | 97.98 | 565.0 | 560.0 | 251.4 | 275.6 | 3.60 | 84.5 | 7.57 / 4.45 | -3.12 / 0.70 | 13.2 | 234 | 2.41 | 2.78 | 1.30 | 104.7 | 0.81 |
| `swd_drv_aoi_inv4x1_cc4x2` | 177.81 | 519.8 | 544.9 | 138.9 | 183.4 | below 5.05 | - | 9.68 / 3.31 | -6.37 / 2.81 | 48.8 | 234 | 2.32 | 10.11 | - | 128.6 | - |
| `swd_drv_aoi_inv4x1_sg4x1_1x1` | 121.56 | 560.9 | 545.0 | 205.9 | 224.6 | 3.50 | 103.6 | 9.12 / 5.22 | -3.90 / 0.88 | 17.1 | 234 | 2.39 | 3.44 | 1.02 | 112.7 | 0.92 |
| `kit_drv_mux2_ebufn8x2` | 108.86 | 554.1 | 544.3 | 193.5 | 259.0 | 3.45 | 91.5 | 5.67 / 2.04 | -3.63 / 1.69 | 38.3 | 226 | 2.45 | 6.56 | 0.53 | 110.8 | 0.83 |

The rate of `swd_drv_aoi_inv4x1_cc4x2` at ss is below its search range: a bit failed at 5.05 Gb/s,
half its (8), whose W_n,N counts the two x4 clocked slices' devices next to Z as if each drove
alone. It has no energy per bit at ss for that reason, and stands in `signoff/pending` as
`study:rate_aoi_cc_ss`.

Every ranking point meets the locked 350 ps at tt, the winner by 0.15 ps in signoff's own run of
its bench. The clocked ranking points are the fastest at tt and carry the most off-state
capacitance (36 and 48 fF against 13 and 17 fF for the split-gate ones), and at ss the TG and
clocked driver has the highest rate found (3.97 Gb/s).

## Cost

One driver's whole set of figures (`swd_drv_tg_cc4x1`, `swidri study-figures swd_drv_tg_cc4x1
--jobs 1`) took 412 s and 413 CPU seconds at both corners together, in the work tree of c156671.
Each corner is one delay run, three operating points, one capacitance run, one latency run, 8 or 9
search runs and the check at 1.1 times the rate, and a PRBS7 run at 3 to 5 Gb/s takes about 18 s.
That is about 7 CPU-minutes a driver at both corners, and the five drivers took 470 s and 26
CPU-minutes side by side (`swidri study-figures --jobs 5`), against the 7 to 15 CPU-minutes a
driver and corner that DR25 expected. The four ranking points and the kit took 764 s and 30
CPU-minutes side by side in the work tree of 6be540c, of which two drivers came from the
runs' cache. With the sweep (19 CPU-minutes) and the drawn boundary (under 2), `make study` adds
about 50 CPU-minutes to the build of `make all`.

`make study` on a fresh clone of 04163cb, on 8 cores with an empty HOME, took 25 min 52 s and 95.6
CPU-minutes from set-up to the printed ranking, inside the 120 of DR25. It printed the ranking
above, and its sweep, drawn points and figures at tt and ss equal `doc/sweep.csv`,
`doc/sweep_drawn.csv` and the tables of this page value for value.
