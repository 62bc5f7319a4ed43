# Characterisation

The row cells (swd_inv_1, _2, _4, _8, swd_mux2tg_1 and swd_mux2aoi_1) are characterised by
`src/swidri/liberty.py` with ngspice on the netlists that `signoff extract` writes, so the Liberty
describes the same extracted layout that sign-off simulates. `make lib` runs both locked corners in
one pool of workers and writes one Liberty per corner, named after the kit's library of the same
conditions.

| corner | process | supply | temperature | Liberty |
|---|---|---|---|---|
| tt | tt | 1.2 V | 25 C | `build/lib/typ_1p20V_25C/swidri_typ_1p20V_25C.lib` |
| ss | ss | 1.08 V | 125 C | `build/lib/slow_1p08V_125C/swidri_slow_1p08V_125C.lib` |

The corners in `signoff/swidri.toml` read these files. `make views` copies them to `lib/`, which is
the committed reference that sign-off's rebuilt check compares with every new build.

## Method

Each arc is simulated on a grid of input slew and output load. The input is a straight ramp whose
20 to 80 % time is the table's slew, so a slew s takes s / 0.6 from rail to rail. Delays are
measured at 50 % of the supply and output transitions between 20 and 80 %, the same thresholds as
the kit's libraries, and the header states them once. Every edge is a run of its own that starts
from the operating point, because the internal node of the AOI22 stacks keeps the charge of an
earlier edge and made the A0 rise delay of swd_mux2aoi_1 6 % shorter when both edges shared a run.

A mux arc is simulated in every side state that lets the input through. The arc from A0 is run
with S low and A1 at both levels, and the arc from S with A0 and A1 at opposite levels. Each table
point holds the slowest state, for transitions as well as delays, so one arc without a `when`
condition covers them all.

| figure | measured as |
|---|---|
| cell_rise, cell_fall | 50 % of the input to 50 % of the output, slowest side state |
| rise_transition, fall_transition | 20 to 80 % of the output, slowest side state |
| rise_power, fall_power | energy from VDD during the edge, less leakage and, on a rising output, the load's C V^2 |
| pin capacitance | charge into the pin over a full swing, divided by the supply, at the nominal point |
| leakage_power | power from every source at the operating point, for each input state |

Leakage counts the input sources as well as VDD, because an input held high feeds gate leakage
into the cell. In the inverters this is about a quarter of the leakage with A high. The nominal
point is 0.05 ns and 0.01 pF times the cell's drive. It sets the pin capacitance and the specify
delays of the Verilog models, which are the tt tables' cell_rise and cell_fall there.

## Grid

`benches/liberty/grid.yaml` holds the grid. The slews are 0.005, 0.02, 0.05, 0.1, 0.2, 0.3, 0.4 and
0.8 ns for every cell. The loads are 0.5, 2, 5, 10, 20, 40 and 80 fF times the cell's drive (1 for
the muxes, 1 to 8 for the inverters), and the largest load is the output's max_capacitance.

The grid was chosen so that a timer's bilinear interpolation holds within 5 % or 2 ps of ngspice
between points. `make lib-between` simulates the centre of every grid cell of every timing table
and compares it with the interpolated table. A first grid without the 0.3 ns slew missed at ss in
three points of the S to Y fall transition of swd_mux2aoi_1 (up to 8.6 %), where the output edge
changes shape as S slows down past the internal SB inverter. With the 0.3 ns point added, the run
gave:

| corner | points | outside 5 % or 2 ps | largest relative error |
|---|---|---|---|
| tt | 1680 | 0 | 5.8 % (swd_inv_8 rise transition, 0.0125 ns, 0.01 pF; 0.6 ps) |
| ss | 1680 | 0 | 6.3 % (swd_inv_4 fall transition, 0.035 ns, 0.005 pF) |

Both of the largest relative errors lie on short transitions where the 2 ps floor applies.

## Checks

`signoff run signoff/swidri.toml` re-simulates one grid point of every delay and slew table, each
sharp bend, pin capacitance, three leakage states and each pin's rise plus fall energy, at tt and ss.
All 235 items of its arcs check passed on the Liberty of this issue, as did its liberty, logic and
rebuilt checks.

Two checks of our own stand beside sign-off, in `tests/test_liberty_hand.py`. The figures below are
from `PYTHONPATH=src .venv/bin/python -m pytest -q -s tests/test_liberty_hand.py` on the tt Liberty
of this issue.

The first is an RC estimate of swd_inv_1 at 0.005 ns and 0.04 pF, where a step input and a large
load make the inverter an RC stage. The output carries 42.08 fF: the load, 0.56 fF of extracted
wiring on Y (the A to Y part counted twice for Miller) and 1.52 fF of drain junctions from C_p of
the engine parameters. Each device is taken as 3/4 VDD over its saturation current, 248 uA for the
NMOS (J_D,n of the engine parameters) and 262 uA for the PMOS from one operating point. 0.69 R C
then gives:

| edge | 0.69 R C | table | table / estimate |
|---|---|---|---|
| cell_fall | 105.2 ps | 114.4 ps | 1.09 |
| cell_rise | 99.9 ps | 110.6 ps | 1.11 |

The estimate must lie within 0.8 to 1.25 of the table, which catches a factor of 2. It runs about
9 % low because the drain current sags by 13 to 18 % as Vds falls to VDD/2, and the ramp and the
devices' own Miller charge are left out. The inverter is nearly balanced, so this check can't tell
a swapped rise and fall: each edge's estimate also lies within the band of the other edge.

The second runs `benches/liberty/point.sp`, a deck written apart from the characteriser's. It
places one copy of the cell for each input edge, drives them from PULSE sources and measures with
`.meas when` crossings. At the nominal point of every cell (A0 with S low for the muxes, slower of
both A1 levels) the four timing tables agree with it within 0.4 %, against a limit of 5 % or 2 ps.
The test also asks that each table value lies nearer the deck's figure of its own edge than of the
other edge, which a swapped rise and fall fails on all six cells.

| cell | load | cell_rise, table / deck | cell_fall, table / deck | transitions, table / deck |
|---|---|---|---|---|
| swd_inv_1 | 0.01 pF | 54.69 / 54.73 ps | 57.15 / 57.20 ps | 1.003, 1.003 |
| swd_inv_8 | 0.08 pF | 53.40 / 53.43 ps | 55.79 / 55.83 ps | 1.003, 1.004 |
| swd_mux2tg_1 | 0.01 pF | 74.62 / 74.63 ps | 76.54 / 76.57 ps | 1.001, 1.002 |
| swd_mux2aoi_1 | 0.01 pF | 90.31 / 90.37 ps | 88.30 / 88.32 ps | 1.001, 1.001 |

In swd_mux2aoi_1 the slower A1 level differs between the edges. A1 high gives the slower rise
(90.37 against 73.44 ps) and A1 low the slower fall (88.32 against 84.95 ps).

## Against the kit's cells

At 0.05 ns input slew and 0.01 pF load at tt, our cells stand beside the kit's as follows. The
kit's figures are interpolated in its 7 x 7 tables, and ours lie on our grid. Note that
sg13g2_mux2_1 does not invert (X follows the selected input), while both our muxes invert. The
table was printed by the command below, and the kit's rows that it repeats are left out.

    swidri compare --ours build/lib/typ_1p20V_25C/swidri_typ_1p20V_25C.lib \
        --kit $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib \
        --slew 0.05 --load 0.01 swd_inv_1=sg13g2_inv_1:A swd_inv_4=sg13g2_inv_4:A \
        swd_mux2tg_1=sg13g2_mux2_1:A0 swd_mux2aoi_1=sg13g2_mux2_1:A0 \
        swd_mux2tg_1=sg13g2_mux2_1:S swd_mux2aoi_1=sg13g2_mux2_1:S

| cell | area (um2) | pin | C_in (fF) | cell_rise (ps) | cell_fall (ps) | rise_transition (ps) | fall_transition (ps) | leakage (pW) |
|---|---|---|---|---|---|---|---|---|
| swd_inv_1 | 5.44 | A | 3.20 | 54.7 | 57.2 | 44.0 | 41.7 | 58 |
| sg13g2_inv_1 | 5.44 | A | 2.87 | 57.9 | 53.0 | 53.6 | 42.2 | 63 |
| swd_inv_4 | 10.89 | A | 11.82 | 32.3 | 34.7 | 21.6 | 19.6 | 231 |
| sg13g2_inv_4 | 10.89 | A | 11.22 | 30.2 | 29.2 | 23.6 | 19.3 | 252 |
| swd_mux2tg_1 | 14.52 | A0 | 8.25 | 74.6 | 76.5 | 45.2 | 44.5 | 174 |
| swd_mux2aoi_1 | 21.77 | A0 | 6.35 | 90.3 | 88.3 | 68.9 | 74.0 | 321 |
| sg13g2_mux2_1 | 18.14 | A0 | 2.78 | 119.8 | 140.0 | 55.6 | 55.2 | 246 |
| swd_mux2tg_1 | 14.52 | S | 7.47 | 100.9 | 105.1 | 45.1 | 44.3 | 174 |
| swd_mux2aoi_1 | 21.77 | S | 9.96 | 115.3 | 115.8 | 60.0 | 68.4 | 321 |
| sg13g2_mux2_1 | 18.14 | S | 5.05 | 121.9 | 147.0 | 55.2 | 49.7 | 246 |

swd_inv_1 and sg13g2_inv_1 have the same area, and their delays, input capacitance and leakage
agree within 12 %. Our rise transition is 18 % shorter. From A0 our muxes are 30 to 65 ps faster
than sg13g2_mux2_1, but they load A0 2.3 to 3 times as much, because A0 drives the transmission
gates of swd_mux2tg_1 or the AOI22 gates of swd_mux2aoi_1 directly.

## Not characterised yet

The slices' three-state Liberty, with Z's off-state capacitance and the enable and disable arcs,
comes next, together with our own check of those figures. The ff corner is not characterised.
Input pins carry no internal_power of their own for states in which the output does not switch
(such as A1 toggling while S selects A0), so that energy is missing from power figures.
