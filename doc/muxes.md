# The 2:1 muxes

Both muxes take the half-rate data A0 and A1 and the select S, and give Y = !(S ? A1 : A0). They
invert, so a driver path counts the mux as one inverting stage. Each makes its own SB with a select
inverter at the swd_inv_1 widths, so a driver needs to route only S. Both are row cells on CoreSite
and abut each other, the inverters and the kit's cells.

| cell | circuit | devices | size (um) |
|---|---|---|---|
| `swd_mux2tg_1` | select inverter, two transmission gates into X, output inverter | 8 | 3.84 x 3.78 |
| `swd_mux2aoi_1` | select inverter and one AOI22 gate | 18 | 5.76 x 3.78 |

## Pins

| pin | layer | shape |
|---|---|---|
| A0, A1 | Metal1 | TG mux: the A0 and A1 diffusion bars. AOI22 mux: lines in the lower gate-contact band |
| S | Metal2 | a vertical stripe at `s_x` from y 0.60 to 3.18 um, joined to one horizontal S line |
| Y | Metal1 | TG mux: the output inverter's drain bar. AOI22 mux: the Y line along the top of the NMOS row |
| VDD, VSS | Metal1 | the rails |

Every Metal2 shape of both cells stays inside the Metal2 band of the template (y 0.60 to 3.18 um),
because the power grid of the block drops Metal2 pads on the rails (DR5). `tests/test_mux_layout.py`
checks this on both drawn cells. The internal Metal2 is one S line in each mux and one short X line
in the TG mux. The router sees the S line as part of the S pin and the X line as an obstruction, so
each blocks vertical Metal2 tracks over the cell at its own height.

## Transmission-gate mux

The row holds three diffusion strips. The select inverter on the left makes SB, the middle strip
holds both transmission gates as A0, gate, X, gate, A1, and the output inverter on the right drives
Y from X. The NMOS of the A0 gate takes SB and its PMOS takes S, and the A1 gate is the other way
round. So both gate columns are split in the gap between the rows, and S and SB cross there once.

Three poly lines run in the gap under the Metal1 bars, which carry no contact there. SB leaves the
first gate's NMOS half on the low line to a contact beside the select inverter's drain, and crosses
to the second gate's PMOS half on the middle line. S joins the first gate's PMOS half to the select
gate on the top line, and the second gate's NMOS half leaves on the low line to a contact between
the middle and output strips. The two S contacts meet on the Metal2 S line, and X reaches the output
gate on a second Metal2 line above it.

All eight devices use the unit widths (Wn 0.64 um, Wp 1.24 um). At those widths a transmission gate
passes either edge through about one unit device. The inverter that drives A0 therefore sees the
output inverter's gate, one unit load, through about one unit device in series.

## AOI22 mux

The select inverter sits on the left. One diffusion strip per row then carries eight shared gates,
A0 SB SB A0 S A1 A1 S, over nine columns. The NMOS columns are VSS, inner, Y, inner, VSS, inner, Y,
inner, VSS, so each NMOS series pair is drawn twice, with an uncontacted inner node. The PMOS columns
are P1, VDD, P1, VDD, P1, Y, P1, Y, P1. P1 joins along the bottom of the left half and along the top
of the right half, and the right half's Y columns join along its bottom. Y crosses the gap once, over
the seventh gate, down to the Y line on the NMOS row.

Gate contacts sit in two bands in the gap. In the lower band A0 (first and fourth gates) and A1 (the
sixth, bridged to the seventh) are contacted on the Metal1 lines that are their pins. In the upper
band the SB bridge runs left to the select inverter's drain, and S is contacted on the fifth and
eighth gates and on the select gate, all three on the Metal2 S line.

Every AOI22 device sits in a series pair, so it is drawn as two fingers of the unit width. A
pull-down or pull-up path then matches one unit device, and each data input loads two unit NMOS
and two unit PMOS fingers, which is twice the input of swd_inv_1. By construction that makes the
logical effort of each input about 2.

Measured on the extracted cells (`make efforts` in the CI run of 9c5f330), the AOI22 mux has g 1.40 and p 3.18
from A0, and g 1.54 and p 1.45 from A1. A0 is the slower input because its NMOS sits at the rail end
of each series pair, so the inner node discharges with Y. The series pairs drive more than half a
unit device each, which puts g at 0.72 and 0.77 of the hand figure. The TG mux has g 2.52 and 2.47
with p 1.78 and 1.77. Its input charge of 8.3 fF holds the output inverter's gate and both
diffusions of the transmission gate, so the stage that drives A0 sees about 2.6 unit loads.

| cell | pin | g | p | C_in (fF) |
|---|---|---|---|---|
| `swd_mux2tg_1` | A0 | 2.52 | 1.78 | 8.25 |
| `swd_mux2tg_1` | A1 | 2.47 | 1.77 | 8.07 |
| `swd_mux2aoi_1` | A0 | 1.40 | 3.18 | 6.29 |
| `swd_mux2aoi_1` | A1 | 1.54 | 1.45 | 6.41 |

## Drawing limits

Each macro reads wn, wp and l from `layout/cells.yaml` and refuses sizes that its floorplan cannot
hold. `tests/test_mux_layout.py` draws each limit and one 5 nm grid step past it.

| cell | limit | what needs it |
|---|---|---|
| `swd_mux2tg_1` | wn + wp at most 1.93 um | three poly lines in the gap |
| `swd_mux2tg_1` | `s_x` at 0.48 or 0.96 um | the S stripe must meet the S line and stay clear of the X line |
| `swd_mux2aoi_1` | wn + wp at most 1.90 um | two gate-contact bands in the gap |
| `swd_mux2aoi_1` | wp at least 0.68 um | a PMOS contact beside the P1 and Y runs |
| `swd_mux2aoi_1` | `fingers` exactly 2 | the floorplan above |
| both | `s_x` on the 0.48 um site grid | the template's rule for vertical pins |

## Area

Areas from `signoff run signoff/swidri.toml` (figure `CELL.area_um2`, the cell boundary) on the
commit that added the muxes. The kit's mux is taken from its LEF `SIZE`.

| cell | width (um) | area (um2) |
|---|---|---|
| `swd_inv_1` | 1.44 | 5.44 |
| `swd_inv_2` | 1.92 | 7.26 |
| `swd_inv_4` | 2.88 | 10.89 |
| `swd_inv_8` | 4.80 | 18.14 |
| `swd_mux2tg_1` | 3.84 | 14.52 |
| `swd_mux2aoi_1` | 5.76 | 21.77 |
| `sg13g2_mux2_1` (kit, does not invert) | 4.80 | 18.14 |

The AOI22 mux is 1.5 times the TG mux because its stacked devices are drawn at twice the unit
width. The kit's mux uses 0.74 um and 1.0 um devices in its stacks and adds an output inverter, so
it sits between the two.
