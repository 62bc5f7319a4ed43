# The driver study

A segmented driver is one row of abutted cells: an end cap, a tap, the 2:1 mux, the taper
inverters, the output slices, a tap and an end cap. The study asks which of the four pairs of mux
(TG or AOI22) and slice (clocked CMOS or split gate) meets the locked delay target into 300 fF in
the least area once the row is drawn and extracted, and it sets the kit's own cells beside them.
This page holds what is built so far: the generator that draws a driver, the four drawn drivers
that start the sweep, the kit baseline and their first delay runs.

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

## The four drawn drivers

`swidri driver --pair PAIR --size 4` asks the engine for a driver of x4 slices into 300 fF. For
each taper count the equal-effort path gives the slice count, the tapers are sized again into the
slices as rounded, and every slice count up to that is tried. Of these the engine keeps the least
area of cells that it predicts within the locked 350 ps. The x1 slice's fitted g and p stand in for
the x4 slice, whose predriver scales with its final stage, and C_in is the x4 slice's own from the
tt Liberty. The four results are the drivers of `cells/drivers.yaml`, and `tests/test_driver.py`
holds the engine to them. They are signed off as blocks by `signoff/blocks.toml`, together with
the 8-slice and mixed stacks, and CI runs that configuration whole (`make blocks`). It has its own
locked limits, which hold the delay target, and no fault of its own (`doc/ci.md`).

The first delay run of each is on the study bench: A0, A1 and S each through a `swd_inv_1`, delay
from the A0 bench inverter's input to Z at 50 %, 300 fF on Z, tt, A0 selected with A1 high at the
mux and every slice enabled. The A0 bench input is itself driven through one more `swd_inv_1`.
tPHL and tPLH are Z's falling and rising delays, paired with the input edges by the bench sense.
The figures are from `swidri driver-delay` in the work tree of commit e77386f, on the netlists that
`signoff extract` wrote there, and the same command gave the same figures in the work tree of the
commit that renamed the drivers (issue 42).

`swidri driver-delay` takes any driver, by name or by its stages (`--pair`, `--taper`, `--slice`,
as for `swidri driver`), at any locked corner (`--corner`) and load (`--load`), and prints the area
beside the delays. A drawn driver needs its extracted netlist and its LEF, from `build/lef/` where
it was just drawn and otherwise from `lef/`.

| driver | tapers | slices | area (um2) | cells alone (um2) | engine (ps) | tPHL (ps) | tPLH (ps) | max (ps) |
|---|---|---|---|---|---|---|---|---|
| `swd_drv_tg_cc4x1` | none | 1 x `swd_slicecc_4` | 92.5 | 81.6 | 332.4 | 328.5 | 357.9 | 357.9 |
| `swd_drv_tg_inv1x3_sg4x1` | 3 x `swd_inv_1` | 1 x `swd_slicesg_4` | 98.0 | 87.1 | 330.4 | 345.7 | 349.8 | 349.8 |
| `swd_drv_aoi_cc4x1` | none | 1 x `swd_slicecc_4` | 99.8 | 88.9 | 328.9 | 339.8 | 377.5 | 377.5 |
| `swd_drv_aoi_sg4x1` | none | 1 x `swd_slicesg_4` | 88.9 | 78.0 | 333.2 | 360.5 | 375.2 | 375.2 |
| `kit_drv_mux2_ebufn8x2` (kit, netlist) | none | 2 x `sg13g2_ebufn_8` | 108.9 | 108.9 | | 334.7 | 334.1 | 334.7 |

The study ranks on the area column, the placement boundary of the row (the LEF SIZE), which is
the same measure as the kit's LEF SIZE that the baseline adds up. It holds the two end caps and two
taps (10.9 um2) that the cells-alone column leaves out. signoff reports a larger `area_um2`, the
bounding box of the whole layout, which the rails and the NWell overhang make 4.39 um tall where the
row is 3.78 um: 113.79 um2 for `swd_drv_tg_inv1x3_sg4x1` against its 97.98 um2 (`signoff run signoff/blocks.toml` in
the work tree of the commit that renamed the drivers). The front-end wiring costs no area, since it runs over the
cells. The engine's figure is its delay of the path as built from extracted cells, without the driver's
own wiring, which the sizing cases set beside the mean of the two edges.

Only the TG and split-gate driver meets 350 ps as drawn, by 0.2 ps. The others miss it by 8 to 28
ps, each on its rising edge, and the engine is 3 to 10 % optimistic on the mean of the two edges.
These are the starting points of the sweep, not the chosen drivers.

For comparison, drivers built by hand from the extracted cells as netlists, on the same bench
(the study's starting figures, before any driver was drawn; no taps, end caps or wiring):

| pair | least-area cells at max(tPHL, tPLH) <= 350 ps | area (um2) | tPHL / tPLH (ps) |
|---|---|---|---|
| TG + split gate | `swd_mux2tg_1`, 1 x `swd_slicesg_4` | 70.8 | 349.7 / 349.5 |
| TG + clocked | `swd_mux2tg_1`, `swd_slicecc_4`, `swd_slicecc_1` | 105.2 | 317.8 / 342.7 |
| AOI22 + split gate | `swd_mux2aoi_1`, `swd_inv_4`, `swd_slicesg_4`, `swd_slicesg_1` | 110.7 | 341.7 / 331.7 |
| AOI22 + clocked | `swd_mux2aoi_1`, `swd_inv_2`, `swd_slicecc_4`, `swd_slicecc_2` | 134.3 | 329.9 / 343.4 |
| kit | `sg13g2_mux2_1`, 2 x `sg13g2_ebufn_8` | 108.9 | 325.5 / 330.7 |

Our run of the same kit baseline gives 334.7 / 334.1 ps against the 325.5 / 330.7 ps of the
hand-built netlist. The hand-built runs did not record how the A0 bench input was driven, so
the 3 to 9 ps between the two are not explained here.

### Check of the bench

`tests/test_study.py::test_bench_beside_the_liberty_of_its_cells` runs the bench on
`swd_drv_tg_cc4x1` and adds up the tt Liberty delays of its cells along the path (swd_inv_1, A0 of
swd_mux2tg_1, swd_slicecc_4), each read at the next cell's pin capacitance with the slew of the
stage before and 300 fF on the slice. In the work tree of e77386f the sum was 364.4 ps rising and
329.4 ps falling, against 357.9 and 328.5 ps on the bench. The test asks for 10 % on each edge and
for the slower edge on the same side, so a lost factor of 2 or a swapped pair of edges fails it.

## Not built yet

The sweep, the ranking, the benches of the other figures (tr and tf, the PRBS7 data rate, energy
per bit, leakage, off-state capacitance), the ss corner and the analytic predictions beside them
are not built. Each is a row of `signoff/pending`.
