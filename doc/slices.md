# Output slices

A driver ends in N output slices in parallel on one output strap. Each slice is a small tri-state
buffer with its own enable, so a user can switch segments of the driver off. A slice is a block
(LEF CLASS BLOCK) drawn on the kit's row, with its wells tied inside, and slices join by abutment.

## Clocked-CMOS slice, swd_slicecc_1

The slice buffers A onto Z while EN is high and leaves Z floating while EN is low. An input
inverter makes AB and an enable inverter makes ENB. The final stage is a clocked-CMOS inverter on
AB: each pull-down stack is a data NMOS at VSS in series with an EN-gated NMOS at Z, and each
pull-up stack is a data PMOS at VDD in series with an ENB-gated PMOS at Z. There are four stacks
on each side.

| port | direction | layer | place (um) |
|---|---|---|---|
| A | input | Metal2 | horizontal track, y 2.94 to 3.14, full width, joined by abutment |
| EN | input | Metal2 | vertical track, x 5.66 to 5.86, y 0.60 to 2.70 |
| Z | output, three-state | Metal3 | strap, y 0.60 to 2.70, full width, joined by abutment |
| VDD, VSS | supply | Metal1 | rails of the row, 0.44 wide, on y 3.78 and 0 |

| device | W (um) | L (um) | count |
|---|---|---|---|
| input inverter, NMOS / PMOS | 0.60 / 1.00 | 0.13 | 1 each |
| enable inverter, NMOS / PMOS | 0.60 / 1.00 | 0.13 | 1 each |
| final stage, data and enable NMOS | 0.60 | 0.13 | 4 stacks of 2 |
| final stage, data and enable PMOS | 1.00 | 0.13 | 4 stacks of 2 |

The schematic is `cells/swd_slicecc_1.cdl` and the layout macro is `layout/slice_clocked.rb`.

### Layout

The cell is 6.24 um wide (13 sites) and one row high. The input inverter, the final stage and the
enable inverter are three diffusion strips from left to right. In the final stage the columns run
rail, data gate, stack node, enable gate, Z, and then mirrored, so that two stacks share each Z
column and each inner rail column. The stack nodes have no contact.

The gap between the NMOS and PMOS rows holds three bands. The NMOS halves of the enable gates are
contacted in the lower band and joined by a Metal2 bar to the EN track, and the PMOS halves in the
upper band on a Metal2 bar from the enable inverter. The data gates are contacted in the middle
band, on the Metal1 line from the input inverter. Z leaves each drain column through a Via1 and
Via2 stack straight up to the Metal3 strap, so no Metal1 crosses the gap at the Z columns. The
three bands need at most 1.61 um for Wn + Wp, and the slice uses 1.60 um.

The template numbers live in `template/slice.yaml` under `slices`, `en_track`, `data_track` and
`z_strap`. The EN track must sit at least one contacted pitch right of the enable inverter's drain,
and 5.76 um is the first point of the 0.48 um Metal2 grid that allows it, so 6.24 um is the
smallest pitch for this slice.

`swd_slicecc_1x2` holds two slices side by side, drawn flat by `layout/array.rb`, with the enables
renamed EN0 and EN1. It is signed off as a cell of its own so that DRC, LVS and logic see the
slice against itself.

### Sizes x2 and x4

`swd_slicecc_2` and `swd_slicecc_4` are the same slice with the final stage and its predriver
scaled by 2 and 4. The final stage has 8 or 16 stacks a side, and the input inverter that makes AB
has 2 or 4 fingers of the x1 devices, its sources and drains alternating from the left and its
gates joined by one poly bar in the middle band. The enable inverter is the x1 one, so the larger
slices share the enable and its overhead over more drive, which is what the study compares. The
same macro draws every size from its `stacks`, `drivers` and `topology` parameters, where
`topology` names the entry under `slices` in the template (`clocked_x2`, `clocked_x4`). A, Z and
the rails sit as in x1, so slices of any size and topology abut, and EN is the same 0.20 um Metal2
track from y 0.60 to 2.70 at the size's own x. The schematics are `cells/swd_slicecc_2.cdl` and
`cells/swd_slicecc_4.cdl`.

As in x1, the EN track sets the width. It must sit 1.02 um or more right of the last column of the
final stage, to leave room for the enable inverter, and the enable inverter's diffusion needs
0.255 um from the track to the cell edge. Area per um is the cell area over the final stage's NMOS
width, with each series stack counted as one device of half its width (1.20 um in x1). The kit's
`sg13g2_ebufn_8` (12.00 x 3.78 um, a final NMOS stack of two 5.92 um devices) is given on the same measure.

| cell | stacks a side | input inverter fingers | devices | width (um) | EN track x (um) | final NMOS (um) | area per um (um2/um) |
|---|---|---|---|---|---|---|---|
| `swd_slicecc_1` | 4 | 1 | 20 | 6.24 (13 sites) | 5.76 | 1.20 | 19.7 |
| `swd_slicecc_2` | 8 | 2 | 38 | 10.08 (21 sites) | 9.60 | 2.40 | 15.9 |
| `swd_slicecc_4` | 16 | 4 | 74 | 17.76 (37 sites) | 17.28 | 4.80 | 14.0 |
| `sg13g2_ebufn_8` (kit) | | | | 12.00 | | 2.96 | 15.3 |

Two x1 slices take 12.48 um and four take 24.96 um, so `swd_slicecc_2` saves 2.40 um (19 %) and
`swd_slicecc_4` saves 7.20 um (29 %) for the same final stage. At x4 the clocked slice is denser
than the kit's three-state buffer. Note that the input poly bar runs under the AB line, which adds
a little coupling from A to AB that x1 does not have.

### Sizing

We sized the final stage so that eight x1 slices drive 300 fF, which gives each slice 37.5 fF. The
estimate below uses logical effort with the parameters that `benches/params/sg13g2_tt.yaml` held
when the slices were sized (tau 17.8 ps, p_inv 0.48, gate capacitance 1.99 fF per um of Wn + Wp).
Those were measured on devices with the kit's pre_layout=1 estimates; the file keeps them as its
devices set, and the engine now takes tau 15.2 ps, p_inv 0.607 and 1.71 fF per um from the
extracted `swd_inv_1` (README, Sizing engine). The estimate is left as it was made.

| stage | input capacitance | logical effort g | electrical effort h | parasitic p | g h + p |
|---|---|---|---|---|---|
| input inverter | 1.6 um, 3.18 fF | 1 | 12.7 / 3.18 = 4.0 | 0.48 | 4.5 |
| final stage | 4 x 1.6 um, 12.7 fF | 2 | 37.5 / 12.7 = 2.95 | about 0.96 | 6.9 |

The sum is 11.4, or about 202 ps from A to Z. Eight slices present 25 fF on the data line, which
is what the last taper must drive.

We checked the estimate on the extracted netlist. `benches/slices/slice_on.sp` puts a row of
slices on 300 fF, enabled, and drives A through an extracted `swd_inv_8` from a 50 ps ramp. The
slice under test comes from a small wrapper, `wrap_slicecc_1.sp` here, copied beside the deck as
`slice.sp`, and the row from `row8.inc`, so that every topology and size runs in the same deck.
`make slice-benches` runs it for every slice (eight x1, four x2 or two x4) on the netlists that
`signoff extract` writes. The figures below were measured with ngspice-45 at tt, 1.2 V and 25 C.
The same run repeated on the commit that added the split-gate slice, and by `make slice-benches` on
the commit that added the x2 and x4 slices, gave the same figures to four digits.

| figure | value |
|---|---|
| tPHL, A to Z | 146.3 ps |
| tPLH, A to Z | 155.0 ps |
| fall time of Z, 20 to 80 % | 85.0 ps |
| rise time of Z, 20 to 80 % | 109.2 ps |
| edge at A, 20 to 80 %, fall / rise | 17.0 / 18.4 ps |

The mean delay is 151 ps against 202 ps by the estimate, a ratio of 1.34. Most of the difference is
the input edge. tau was fitted on chains whose inputs have edges of about 80 ps, while A here sees
17 ps from a lightly loaded `swd_inv_8`. Z rises more slowly than it falls because the PMOS to
NMOS width ratio is 1.67, against 1.94 in the unit inverter.

Fitted on the extracted cells like the muxes (`make efforts` in the CI run of 3ba6a3a), A of `swd_slicecc_1` has
g 0.573 and p 6.37 with 3.54 fF of input, and A of `swd_slicesg_1` has g 0.966 and p 4.90 with
7.04 fF. The split-gate slice's A drives both the NAND and the NOR, so it loads the last taper twice
as much for the same final stage.

The same benches with four `swd_slicecc_2` or two `swd_slicecc_4` on the 300 fF give the same
final width on Z, so the sizes compare directly (`make slice-benches` on commit 44499e8). The charge is the
disabled row's, Z held at 0 V and at 1.2 V, and the supply current the mean while A toggles with
Z at 0 V.

| figure | 8 x `swd_slicecc_1` | 4 x `swd_slicecc_2` | 2 x `swd_slicecc_4` |
|---|---|---|---|
| tPHL, A to Z | 146.3 ps | 141.6 ps | 140.0 ps |
| tPLH, A to Z | 155.0 ps | 154.2 ps | 159.8 ps |
| fall time of Z, 20 to 80 % | 85.0 ps | 84.5 ps | 84.6 ps |
| rise time of Z, 20 to 80 % | 109.2 ps | 111.3 ps | 117.7 ps |
| edge at A, 20 to 80 %, fall / rise | 17.0 / 18.4 ps | 15.9 / 17.3 ps | 15.5 / 16.8 ps |
| charge into Z per A edge, Z at 0 V, fall / rise | -2.3 / 2.7 fC | -1.8 / 2.2 fC | -1.6 / 1.9 fC |
| charge into Z per A edge, Z at 1.2 V, fall / rise | -2.7 / 2.4 fC | -2.2 / 1.9 fC | -1.9 / 1.6 fC |
| mean VDD current while A toggles | 51.4 uA | 48.4 uA | 48.0 uA |

The larger slices fall a little faster and rise a little slower, and two x4 rise 8 % slower than
eight x1. We have not traced the slower rise to one cause. The charge per A edge drops with size,
since fewer slices carry the A to Z coupling of their wiring for the same final width.

### Disabled slices

Disabled slices stay on the output strap and load it, so their off state matters as much as their
drive. `benches/slices/slice_off.sp` holds Z at 0 V and then at 1.2 V with every EN low,
while A toggles every nanosecond. Currents are for all eight slices, from the same run as the
table above.

| figure | Z at 0 V | Z at 1.2 V |
|---|---|---|
| VDD current, A high / A low (DC) | 2.30 / 1.25 nA | 0.96 / 0.89 nA |
| current out of Z, A high / A low (DC) | 1.33 / 0.36 nA | -0.09 / -0.39 nA |
| charge into Z per A edge, fall / rise | -2.3 / 2.7 fC | -2.7 / 2.4 fC |
| peak current at Z while A toggles | 0.185 mA | 0.187 mA |
| mean VDD current while A toggles | 51.4 uA | 51.2 uA |

The mean supply current while A toggles is the input inverter charging the four data gate pairs
on every edge, which goes on while the slice is disabled.

The enable devices sit next to Z for this reason. With the data devices next to Z, as in the first
draft of the layout, every A edge coupled through them and through the floating stack nodes, and
the same bench measured about 35 fC per edge, which is 0.12 V on 300 fF. That draft was about 7 %
faster. See the design review, finding CS1.

### Faults of the clocked slice

Three planted faults guard the slice. `signoff run` applies each patch in a copy of the project and
expects the named check to fail.

| fault | what the patch does | caught by |
|---|---|---|
| `clocked_slice_en_enb_swapped` | EN and ENB swapped on the enable gates, in the schematic and the layout | logic |
| `clocked_slice_stack_node_cut` | every pull-up stack node cut, in the schematic and the layout | logic |
| `clocked_slice_stack_node_open` | the same cut in the layout only | LVS |

The cut splits the PMOS diffusion at each stack node, which also breaks the kit's Act.b and Act.c
rules in those copies.

## Split-gate slice, swd_slicesg_1

The split-gate slice has the same ports and function as the clocked slice, but its final stage is
a plain pair of devices with separate gates. PG = NAND(A, EN) drives the final PMOS and
NG = NOR(A, ENB) drives the final NMOS, with ENB made by an enable inverter inside the slice. While
EN is high, PG and NG both equal !A and the pair buffers A onto Z. While EN is low, PG sits at VDD
and NG at VSS, so both final devices are off whatever A does.

| port | direction | layer | place (um) |
|---|---|---|---|
| A | input | Metal2 | horizontal track, y 2.94 to 3.14, full width, joined by abutment |
| EN | input | Metal2 | vertical track, x 5.18 to 5.38, y 0.60 to 2.70 |
| Z | output, three-state | Metal3 | strap, y 0.60 to 2.70, full width, joined by abutment |
| VDD, VSS | supply | Metal1 | rails of the row, 0.44 wide, on y 3.78 and 0 |

| device | W (um) | L (um) | count |
|---|---|---|---|
| enable inverter, NMOS / PMOS | 0.60 / 1.00 | 0.13 | 1 each |
| NAND(A, EN), series NMOS / parallel PMOS | 0.60 / 1.00 | 0.13 | 2 each |
| NOR(A, ENB), parallel NMOS / series PMOS | 0.60 / 1.00 | 0.13 | 2 each |
| final NMOS / PMOS | 0.60 / 1.00 | 0.13 | 2 fingers each |

In both gates A drives the device next to the output, because A is the input that switches. The
schematic is `cells/swd_slicesg_1.cdl` and the layout macro is `layout/slice_split.rb`.

### Layout

The cell is 5.76 um wide (12 sites), one site narrower than the clocked slice. Four diffusion
strips share the row, from left to right: the NAND, the final pair, the NOR and the enable
inverter. Each strip is one diffusion space from the next, 0.51 um from column to column, which is
one contacted column pitch. Two strips that shared a rail column would save that pitch, but most
gates here are contacted over the outer column of their strip (below), and a shared column has a
gate of another net on its far side.

The final gates are split in the gap, as the enable gates of the clocked slice are. Their PMOS
halves are bridged in the upper band and contacted over the final's left rail column, where the PG
line from the NAND ends. Their NMOS halves are bridged in the lower band and contacted over the
right rail column, where the NG line from the NOR ends. The Z column crosses the gap on Metal1
above both bridges and climbs one Via1 and Via2 stack to the strap, so Z has one drain column on
each row.

The NAND's output is on the NMOS row at its right column and on the PMOS row at its middle column.
The two are joined in the lower band, and the middle column carries PG on up to the upper band and
over to the final. The NOR is the mirror image, with NG joined in the upper band and carried over
in the lower band. Every other gate is contacted in the middle band over the outer column of its
strip, where no Metal1 crosses the gap: EN on the NAND's left column and on the inverter's right
column, A on the two columns next to the final, and ENB on the NOR's right column, which a Metal1
line joins to the inverter's drain.

A reaches its two contacts through Metal2 risers from the data track. The EN contacts join on a
Metal2 bar along the bottom of the Metal2 band (y 0.60 to 0.80), under the risers and the Z stack,
and the EN track meets the bar. The EN track may sit on any site right of the NOR's A riser. The
template puts it at 5.28 um, next to the inverter.

The pitch is the least that holds the devices. The four strips span 5.40 um of diffusion, and the
row's edge margin of 0.11 um a side makes 5.62 um, which is 12 sites. The gap holds its three bands
for Wn + Wp up to 1.61 um, as in the clocked slice.

`swd_slicesg_1x2` holds two slices side by side, drawn flat by `layout/array.rb`, with the enables
renamed EN0 and EN1, so that DRC, LVS and logic see the slice against itself.

### Sizes x2 and x4

`swd_slicesg_2` and `swd_slicesg_4` are the same slice with the final pair and both predrivers
scaled by 2 and 4. The final pair has 4 or 8 fingers a side, and the NAND and the NOR are 2 or 4 x1
gates each, as fingers at the x1 widths. The enable inverter stays the x1 one, so the larger slices
spread the enable and its overhead over more drive, which is what the study compares. The same
macro draws every size from its `fingers`, `drivers` and `topology` parameters, where `topology`
names the entry under `slices` in the template (`split_gate_x2`, `split_gate_x4`). A, Z and the
rails sit as in x1, so slices of any size and topology abut, and EN is the same 0.20 um Metal2
track from y 0.60 to 2.70 at the size's own x. The schematics are `cells/swd_slicesg_2.cdl` and
`cells/swd_slicesg_4.cdl`.

Each predriver is a mirrored row of x1 gates, 2 x drivers + 1 columns wide, in which neighbouring
gates share a column. Every even column carries a gate contact in the middle band that joins the
gates on both sides of it. EN and A alternate along the NAND, and A and ENB along the NOR. PG and
NG run as in x1, with the lower band joining every NAND drain and the upper band every NOR drain.

ENB cannot reach the inner ENB contacts on Metal1, because A contacts sit between them and the
inverter. It runs instead on a Metal2 line from y 1.01 to 1.21, between the EN bar and the bottom
of the A risers, and drops through a via onto the inverter's drain. The EN track must keep Mn.b
from that line, and in x4 no site near the inverter does. The inverter's EN contact therefore
joins the EN bar through a jog, and the template puts the track on the first site (x 0.48), over
the NAND's first EN contact, in both sizes. Any other site clear of the A, Z and ENB metal works
too, for example 8.64 um in x2.

As in x1, the diffusion sets the width. In x2 the 17 columns and three strip breaks span 8.46 um,
which with the 0.11 um edge margin on each side is 8.68 um, 0.04 um more than 18 sites. In x4 they
span 14.58 um and need 14.80 um, which fits in 31 sites. At that width the flat 0.43 um EN pads on
the two outer columns would come 5 nm inside M1.b / 2 of the cell edges, so in x4 these two pads
stand upright (0.29 x 0.32 um). No band line passes an outer column, so the pad can be taller
there.

Area per um is the cell area over the final NMOS width. The split-gate final devices are not
stacked, so that width is the fingers times 0.60 um. The kit's `sg13g2_ebufn_8` (12.00 x 3.78 um,
a final NMOS stack of two 5.92 um devices, counted as 2.96 um) is given on the same measure.

| cell | final fingers a side | NAND and NOR, x1 gates each | devices | width (um) | EN track x (um) | final NMOS (um) | area per um (um2/um) |
|---|---|---|---|---|---|---|---|
| `swd_slicesg_1` | 2 | 1 | 14 | 5.76 (12 sites) | 5.28 | 1.20 | 18.1 |
| `swd_slicesg_2` | 4 | 2 | 26 | 9.12 (19 sites) | 0.48 | 2.40 | 14.4 |
| `swd_slicesg_4` | 8 | 4 | 50 | 14.88 (31 sites) | 0.48 | 4.80 | 11.7 |
| `sg13g2_ebufn_8` (kit) | | | | 12.00 | | 2.96 | 15.3 |

Two x1 slices take 11.52 um and four take 23.04 um, so `swd_slicesg_2` saves 2.40 um (21 %) and
`swd_slicesg_4` saves 8.16 um (35 %) for the same final pair. From x2 up the split-gate slice is
denser than the kit's three-state buffer. Note that A still drives every NAND and NOR gate, so its
input capacitance grows with the size as the final stage does.

### Sizing

The final pair matches the clocked slice's final stage at equal drive. Each clocked stack is two
devices in series, so its four stacks act as 1.20 um of NMOS and 2.00 um of PMOS, and the
split-gate slice has exactly these widths as two fingers a side. The predrivers use the same device
rows as the clocked slice's inverters. Each NAND and NOR pin therefore presents 1.60 um of gate, and
A sees two of them, twice the input capacitance of the clocked slice.

The estimate below uses the same parameters as the clocked slice's. A gate's logical effort is its
input capacitance over that of an inverter with the same drive. For the NAND's series pull-down
that inverter is 0.30 / 0.50 um, so g = 1.6 / 0.8 = 2, and the NOR's series pull-up gives the same.
The parasitic delay of each gate is taken as 2 p_inv.

| edge at Z | stage | g | h | g h + p |
|---|---|---|---|---|
| rise | NAND, PG falls | 2 | 2.00 / 1.60 = 1.25 | 3.5 |
| rise | final PMOS | 2.00 / 3.20 = 0.625 | 37.5 / 3.98 = 9.42 | 6.4 |
| fall | NOR, NG rises | 2 | 1.20 / 1.60 = 0.75 | 2.5 |
| fall | final NMOS | 1.20 / 3.20 = 0.375 | 37.5 / 2.39 = 15.7 | 6.4 |

The final stage gives g h = 5.9 on either edge, as the clocked final stage does. The sums are 9.8
for the rising edge and 8.8 for the falling edge, about 175 ps and 157 ps.

The bench is the clocked slice's, with `wrap_slicesg_1.sp` as the slice and the netlist that
`signoff extract` wrote for this layout (ngspice-45, tt, 1.2 V, 25 C).

| figure | swd_slicesg_1 | swd_slicecc_1 |
|---|---|---|
| tPHL, A to Z | 138.6 ps | 146.3 ps |
| tPLH, A to Z | 138.2 ps | 155.0 ps |
| fall time of Z, 20 to 80 % | 84.8 ps | 85.0 ps |
| rise time of Z, 20 to 80 % | 96.9 ps | 109.2 ps |
| edge at A, 20 to 80 %, fall / rise | 24.5 / 26.8 ps | 17.0 / 18.4 ps |

The mean delay is 138 ps against 166 ps by the estimate, a ratio of 1.20. Z rises faster than in
the clocked slice because the final PMOS is one device instead of a series pair at the same
effective width. The slower edges at A show the doubled input capacitance: eight split-gate slices
present about 51 fF of gate to the last taper, against 25 fF for eight clocked slices. The study settles
which of the two costs more once the taper is sized to each.

Four `swd_slicesg_2` or two `swd_slicesg_4` on the same benches (`make slice-benches` on commit 44499e8):

| figure | 8 x `swd_slicesg_1` | 4 x `swd_slicesg_2` | 2 x `swd_slicesg_4` |
|---|---|---|---|
| tPHL, A to Z | 138.6 ps | 136.0 ps | 131.8 ps |
| tPLH, A to Z | 138.2 ps | 131.7 ps | 130.4 ps |
| fall time of Z, 20 to 80 % | 84.8 ps | 83.9 ps | 83.1 ps |
| rise time of Z, 20 to 80 % | 96.9 ps | 95.6 ps | 94.9 ps |
| edge at A, 20 to 80 %, fall / rise | 24.5 / 26.8 ps | 22.9 / 25.1 ps | 22.0 / 24.2 ps |
| charge into Z per A edge, fall / rise (Z at 0 V or 1.2 V) | -4.2 / 4.2 fC | -2.9 / 2.9 fC | -2.4 / 2.4 fC |
| mean VDD current while A toggles | 32 nA | 32 nA | 32 nA |

Every figure improves a little with size here. The charge per A edge is the A to Z wiring
capacitance, of which the larger slices have less for the same final width.

### Disabled slices

The off-state bench is also the clocked slice's, from the same run as the table above, with
currents for all eight slices.

| figure | Z at 0 V | Z at 1.2 V |
|---|---|---|
| VDD current, A high / A low (DC) | 1.27 / 1.51 nA | 0.60 / 0.84 nA |
| current out of Z, A high / A low (DC) | 0.67 / 0.67 nA | -0.20 / -0.20 nA |
| charge into Z per A edge, fall / rise | -4.2 / 4.2 fC | -4.2 / 4.2 fC |
| peak current at Z while A toggles | 0.166 mA | 0.168 mA |
| mean VDD current while A toggles | 32 nA | 12 nA |

A disabled split-gate slice holds PG and NG still while A toggles, so it draws almost no supply
current from data edges, against 51 uA for eight disabled clocked slices. The charge per edge is
the coupling of A into Z through the wiring, where the A risers and the data track run under the
Metal3 strap. The extracted netlist gives 0.435 fF between A and Z per slice, and 8 x 0.435 fF x
1.2 V = 4.18 fC, which is the measured charge. On 300 fF that is 14 mV.

The split-gate slice has no planted fault of its own. Its schematic and layout are compared by LVS,
and its function at tt and ss by logic, on every run of `signoff run`.

## Tap slice and end cap

A stack of slices is one row of abutted cells: end cap, tap, slices, tap, end cap. The tap slice
`swd_slicetap` holds well and substrate ties and nothing else, and the end cap `swd_sliceend`
closes the row at each end of the stack. Neither has a device, so both schematics
(`cells/swd_slicetap.cdl`, `cells/swd_sliceend.cdl`) are empty subcircuits. Both are drawn by
`layout/slice_ends.rb`, and their widths are template entries (`slice_tap` and `slice_end` in
`template/slice.yaml`) that the macro checks against the least width the cell needs.

| cell | width (um) | ports |
|---|---|---|
| `swd_slicetap` | 0.96 (2 sites) | A Z VDD VSS |
| `swd_sliceend` | 0.48 (1 site) | VDD VSS |

### Tap slice

The tap is a slice's row frame without the slice. It has the rails, the ntap and ptap diffusion
rows with one contact centred in each site, and the row's NWell and pSD with their usual side
overhangs. It also carries the A track and the Z strap from edge to edge at the slices' places.

| port | direction | layer | place (um) |
|---|---|---|---|
| A | inout, passed through | Metal2 | horizontal track, y 2.94 to 3.14, full width |
| Z | inout, passed through | Metal3 | strap, y 0.60 to 2.70, full width |
| VDD, VSS | supply | Metal1 | rails of the row, 0.44 wide, on y 3.78 and 0 |

A and Z therefore stay continuous through a tap, and a tap may be placed anywhere in a run of
slices, not only next to the end caps. We chose this because a user of a segmented driver expects
to split a run of slices into groups, or to add ties between them, without routing A and Z around
the tap. The cost is that A and Z are pins of the tap and that it is two sites wide. One site would
hold a tie contact per row, but the A track alone in the tap must meet the Metal2 minimum area
(M2.d, 0.144 um2), which a 0.20 um wide track reaches at 0.72 um of length. The tap is symmetric
and can be placed in either orientation.

### End cap

The end cap `swd_sliceend` is drawn for the right-hand end of a stack and is mirrored about the y
axis (MY) at the left-hand end. Its inner edge abuts a tap or a slice and has the row's NWell overhang of 0.24 um.
NWell runs on to the outer edge and stops there, and the rails do the same. The cap draws nothing
else. The neighbour's tie diffusion and its A track and Z strap end at the inner edge, and its pSD
overhang of 0.07 um stops inside the cap. Nothing of the stack crosses the outer edge, so two
stacks may abut end cap to end cap, where their NWells and rails merge.

The width is the least whole number of sites that meets every need below, each taken from the
kit's rule table.

| need | rule | least width (um) |
|---|---|---|
| NWell beyond the neighbour's ntap diffusion | NW.e | 0.24 |
| NWell of the cap alone, with its 0.24 um inner overhang | NW.a | 0.62 - 0.24 = 0.38 |
| a full pSD space from the neighbour's pSD overhang to the outer edge | pSD.b | 0.07 + 0.31 = 0.38 |
| a full space from the Z strap's end to the outer edge | M3.e | 0.24 |
| a full space from the A track's end to the outer edge | M2.b | 0.21 |

The largest need is 0.38 um, so the cap is one site.

### Ties and latch-up

The kit's latch-up rules limit how far diffusion may lie from a tie, and how far tie diffusion may
reach beyond its contacts. LU.c1 and LU.d1 are the substrate forms of LU.c and LU.d, with the same
6 um limit.

| rule | what it limits | limit (um) | in a stack of our slices (um) |
|---|---|---|---|
| LU.a | P+ diffusion in NWell to the nearest NWell tie | 20 | 1.33 at most |
| LU.b | N+ diffusion in PWell to the nearest substrate tie | 20 | 0.93 at most |
| LU.c | extension of a butted NWell tie beyond its contact | 6 | no butted ties are drawn |
| LU.d | extension of NWell tie diffusion beyond a contact | 6 | 0.16 at most |

Every slice ties its own wells. `row_frame` draws the ntap and ptap rows across the full width of
each slice, with one contact centred in each 0.48 um site. In both x1 slices the PMOS diffusion
ends 1.33 um below the ntap row and the NMOS diffusion 0.93 um above the ptap row, so no device in
a stack is more than 1.33 um from a tie, wherever the slice sits. Between two contacts the tie
diffusion reaches 0.16 um beyond either, and at a stack's end it stops at the end cap's inner
edge, also 0.16 um beyond the last contact.

A stack of our slices therefore needs no tap for latch-up, and no tap is ever required between
slices. The frame still keeps one tap inside each end cap. They cost 1.92 um per stack and keep the
frame valid for a slice without ties in its own rails, should one be added. Such a slice would need
a tap within 20 um of each of its devices, which means taps no more than about 40 um apart.

Both cells are signed off alone (DRC, LVS, extraction and LEF), and in the stacks
`swd_slicecc_mix` and `swd_slicesg_mix` (end cap, tap, x1, x2, x4, tap, end cap), which sign-off
checks as cells of their own. Arrays draw the left-hand end cap in place as the mirror image
(`side: left`), which `tests/test_slice_ends.py` compares with `swd_sliceend` reflected. An end cap
straight against a slice, or two stacks end cap to end cap, is not in a signed-off cell yet.

## Stacks and the pitch deck

A stack is one row of abutted cells drawn flat by the stack builder (`draw_stack` in
`layout/array.rb`): the left end cap, a tap, the slices in the order given, a tap and the right end
cap, each at its own template pitch. The builder takes any list of slices, so the driver stacks of
the study will use it too. Each slice's EN becomes EN0, EN1 and so on from the left, while A, Z and
the rails join by abutment.

| cell | slices | width (um) | ports |
|---|---|---|---|
| `swd_stack_cc8` | eight `swd_slicecc_1` | 52.80 | A EN0 to EN7 Z |
| `swd_stack_sg8` | eight `swd_slicesg_1` | 48.96 | A EN0 to EN7 Z |
| `swd_slicecc_mix` | `swd_slicecc_1`, `_2`, `_4` | 36.96 | A EN0 to EN2 Z |
| `swd_slicesg_mix` | `swd_slicesg_1`, `_2`, `_4` | 32.64 | A EN0 to EN2 Z |

`make pitch-deck` runs our deck, `layout/pitch_deck.rb`, on every stack that `template/slice.yaml`
lists under `stacks`, where each stack names its slices by their template entries. The deck reads
the stack's GDS as drawn and finds its cells by their outlines on prBoundary, from left to right. It
does not use any placement, so a cell drawn wrong and a cell placed wrong both show. Every figure
must match the template within one database unit (1 nm).

| what | measured on | template |
|---|---|---|
| number of cells | outlines | end cap, tap, the listed slices, tap, end cap |
| pitch | each outline's left edge from its neighbour's, and its width | `slice_end.width`, `slice_tap.width`, `slices.*.pitch` |
| row | each outline's bottom and height | `site.height` |
| VSS and VDD rails | the Metal1 box across each cell, its y edges | `rails` |
| NWell | the NWell box across each cell, its y edges | `nwell.y` |
| ptap1 and ntap1 rows | the Activ boxes across each tap and slice | `ptap.activ_y`, `ntap.activ_y` |
| pSD | the two pSD boxes across each tap and slice | `ptap.psd_y`, `psd.y` |
| data track | the Metal2 box across each tap and slice | `data_track` |
| Z strap | the Metal3 box across each tap and slice | `z_strap` |
| EN track | the one vertical Metal2 box of the track's width and extent in each slice, its centre, and its label EN0, EN1, ... | `slices.*.en_x`, `en_track` |

Each fault names the stack, the cell and its x, what was measured and what the template says, for
example `swd_stack_cc8 slice 1 at x 1.445 um: pitch from the previous cell 0.965 um, template
0.960 um`. A stack it cannot read, a template key it cannot find or a stack without a verdict fails
the target. `.ci/run` runs it as a stage of its own. The two locked faults plant a one grid step
shift of every slice in the builder (`stack_pitch_one_grid_off`) and an EN track drawn one Metal2
track left in the clocked slice (`stack_enable_track_moved`), and `signoff run` expects the deck to
fail on each with the word pitch or track.
