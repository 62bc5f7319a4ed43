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

### Sizing

We sized the final stage so that eight x1 slices drive 300 fF, which gives each slice 37.5 fF. The
estimate below uses logical effort with the parameters of `benches/params/sg13g2_tt.yaml`
(tau 17.8 ps, p_inv 0.48, gate capacitance 1.99 fF per um of Wn + Wp).

| stage | input capacitance | logical effort g | electrical effort h | parasitic p | g h + p |
|---|---|---|---|---|---|
| input inverter | 1.6 um, 3.18 fF | 1 | 12.7 / 3.18 = 4.0 | 0.48 | 4.5 |
| final stage | 4 x 1.6 um, 12.7 fF | 2 | 37.5 / 12.7 = 2.95 | about 0.96 | 6.9 |

The sum is 11.4, or about 202 ps from A to Z. Eight slices present 25 fF on the data line, which
is what the last taper must drive.

We checked the estimate on the extracted netlist. `benches/slices/slicecc_1x8.sp` puts eight
slices on 300 fF, enabled, and drives A through an extracted `swd_inv_8` from a 50 ps ramp. The
figures below were measured with ngspice-45 at tt, 1.2 V and 25 C, on the netlists that
`signoff extract signoff/swidri.toml swd_slicecc_1 swd_inv_8` wrote for the layout in this commit.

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
NMOS width ratio is 1.67, against 1.94 in the unit inverter. The logical effort and parasitic delay
of the drawn slice itself will come from ngspice runs of the cell (pending row
`sizing:cell_efforts`).

### Disabled slices

Disabled slices stay on the output strap and load it, so their off state matters as much as their
drive. `benches/slices/slicecc_1x8_off.sp` holds Z at 0 V and then at 1.2 V with every EN low,
while A toggles every nanosecond. Currents are for all eight slices, from the same run as the
table above.

| figure | Z at 0 V | Z at 1.2 V |
|---|---|---|
| VDD current, A high / A low (DC) | 2.30 / 1.25 nA | 0.96 / 0.89 nA |
| current out of Z, A high / A low (DC) | 1.33 / 0.36 nA | -0.09 / -0.39 nA |
| charge into Z per A edge, fall / rise | -2.3 / 2.7 fC | -2.7 / 2.4 fC |
| peak current at Z while A toggles | 0.185 mA | 0.187 mA |

The enable devices sit next to Z for this reason. With the data devices next to Z, as in the first
draft of the layout, every A edge coupled through them and through the floating stack nodes, and
the same bench measured about 35 fC per edge, which is 0.12 V on 300 fF. That draft was about 7 %
faster. See the design review, finding CS1.

### Faults

Three planted faults guard the slice. `signoff run` applies each patch in a copy of the project and
expects the named check to fail.

| fault | what the patch does | caught by |
|---|---|---|
| `clocked_slice_en_enb_swapped` | EN and ENB swapped on the enable gates, in the schematic and the layout | logic |
| `clocked_slice_stack_node_cut` | every pull-up stack node cut, in the schematic and the layout | logic |
| `clocked_slice_stack_node_open` | the same cut in the layout only | LVS |

The cut splits the PMOS diffusion at each stack node, which also breaks the kit's Act.b and Act.c
rules in those copies.
