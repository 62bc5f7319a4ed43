# Characterisation

The row cells (swd_inv_1, _2, _4, _8, swd_mux2tg_1 and swd_mux2aoi_1) and the output slices
(swd_slicecc_1, _2, _4 and swd_slicesg_1, _2, _4) are characterised by
`src/swidri/liberty/characterise.py` with ngspice on the
netlists that `signoff extract` writes, so the Liberty describes the same extracted layout that
sign-off simulates. The abutted pairs swd_slicecc_1x2 and swd_slicesg_1x2 exist for DRC, LVS and
logic only and have no Liberty. `make lib` runs both locked corners in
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
the kit's libraries, and the header states them once. The largest time step is 1/25 of the ramp, or
1/400 of the output's expected settling time (25 ps per fF per unit of drive) where that is longer,
and never under 0.25 ps or over 5 ps. The second term came with the x4 slices, whose fast ramps into
1.28 pF had run at 0.33 ps for 2.4 ns. On the row cells and the x1 and x2 slices it moved no delay
or transition by more than 0.07 % or 0.03 ps, and it took a quarter off the time of the largest
slice. The arc runs use reltol 3e-4, which moved no delay or transition of swd_slicecc_4 or
swd_mux2aoi_1 at tt by more than 0.8 % (0.34 ps) against 1e-4. Every edge is a run of its own that starts
from the operating point, because the internal node of the AOI22 stacks keeps the charge of an
earlier edge and made the A0 rise delay of swd_mux2aoi_1 6 % shorter when both edges shared a run.

A mux arc is simulated in every side state that lets the input through. The arc from A0 is run
with S low and A1 at both levels, and the arc from S with A0 and A1 at opposite levels. The A0 and
A1 arcs are unate, and each table point holds the slowest state, for transitions as well as delays,
so one timing group without a `when` condition covers them all. The S arc is written per side
state, as described under Select arcs below.

| figure | measured as |
|---|---|
| cell_rise, cell_fall | 50 % of the input to 50 % of the output, slowest side state |
| rise_transition, fall_transition | 20 to 80 % of the output, slowest side state |
| rise_power, fall_power | the supply times the mean of the charge drawn from VDD and the charge returned to VSS over the edge, less leakage and half the load's C V^2 |
| pin capacitance | charge into the pin over a full swing, divided by the supply, at the nominal point |
| leakage_power | power from every source at the operating point, for each input state |

Every run goes on past the ramp for 0.3 ns plus 45 ps per fF of load and unit of drive, 1.8 times the
output's expected time, and must end with the output within 1 % of the supply of its rail. A run
that has not settled is refused with its cell, arc, side state and grid point, so no table holds a
figure from an edge that was still moving. Before this rule the runs stopped after 0.3 ns plus 25 ps
per fF and unit of drive, and the split-gate slice on 320 fF at ss ended 4.2 % of the supply short
of VDD (1.035 V of 1.08 V). Its rise energy there came out at -9.2 fJ, because the load's whole
C V^2 was taken off a charge that had not all arrived.

The energy of an edge is split as the field does it, so that neither edge of a cycle goes negative.
Only the VDD source used to be counted, so a falling output, which draws almost nothing from VDD,
showed the charge that the input edge couples back into VDD as negative energy (swd_inv_1 at
0.0966 ns and 23.4 fF: rise 3.90 fJ, fall -0.39 fJ). Each edge now takes the mean of the charge
drawn from VDD and the charge returned to VSS, times the supply, less leakage and half the load's
C V^2. Over a rise and a fall both sources move the same charge, so the pair still sums to the
supply's energy less C V^2, and the coupled charge is shared between the two edges. On a three-state
output the C V^2 also holds the pin's own capacitance, because STA counts it in the net's switching
power (see Load index of Z). On the runs of 55deca7 the two ways of counting agree per cycle within
1.7 % (at the smallest load of swd_mux2aoi_1's A0), and no energy table of an output holds a
negative entry at tt or ss. At the same point swd_inv_1 now gives 1.74 fJ rise and 1.77 fJ fall,
against 1.71 and 1.75 fJ in the kit's sg13g2_inv_1 (`tests/test_liberty_hand.py`).

Leakage counts the input sources as well as VDD, because an input held high feeds gate leakage
into the cell. In the inverters this is about a quarter of the leakage with A high. The nominal
point is 0.05 ns and 0.01 pF times the cell's drive. It sets the pin capacitance and the specify
delays of the Verilog models, which are the tt tables' cell_rise and cell_fall there.

## Select arcs

Y follows S while A0 is high and A1 low, and opposes it while A0 is low and A1 high, so S to Y is
not unate. Each of these two states gets its own timing group with its own tables, a `when` and an
`sdf_cond` in the form the kit uses for `sg13g2_mux2_1`, and the sense of that state:

| group | `when` | `sdf_cond` | timing_sense |
|---|---|---|---|
| Y follows S | `A0&!A1` | `A0 == 1'b1 & A1 == 1'b0` | positive_unate |
| Y opposes S | `!A0&A1` | `A0 == 1'b0 & A1 == 1'b1` | negative_unate |
| default, rising S gives rising Y | none | none | positive_unate |
| default, rising S gives falling Y | none | none | negative_unate |

The two groups without `when` hold the same tables as the conditional group of their sense. Each
holds the slowest state of its sense, and in a 2:1 mux each sense has exactly one state.
Nothing else changed in the characterisation. The runs are the same as before, and the tables are
sorted by state instead of taking the slower state at each point. The energy of S keeps one
`internal_power` group, the larger of the two states, and the states in which S switches nothing
(A0 equal to A1) keep their passive energy on S.

We ran OpenSTA 3.1.0 on one mux with the old and the new groups, and on two other forms, to see how
it treats conditional and default arcs. OpenSTA starts with `sta::cond_default_arcs_enabled` at 1.
It then times every group of a pin pair, the conditional ones and those without `when`, and a path
takes the slowest group that pairs its edges. With the variable at 0, groups without `when` are
dropped wherever a pin pair has conditional ones. Figures are for swd_mux2aoi_1 at 0.05 ns and
10 fF, from scratch runs outside the flow on the tt Liberty of 4fbebeb, edited into each form:

| Liberty form | S rise, Y rise | S fall, Y rise | S rise, Y fall | S fall, Y fall |
|---|---|---|---|---|
| one non_unate group, slower state (before) | 115.3 ps | 115.3 ps | 115.8 ps | 115.8 ps |
| non_unate slower state plus the two conditional groups | 115.3 ps | 115.3 ps | 115.8 ps | 115.8 ps |
| the two conditional groups alone | 115.3 ps | 59.8 ps | 66.3 ps | 115.8 ps |
| conditional groups plus one unate group per sense (written) | 115.3 ps | 59.8 ps | 66.3 ps | 115.8 ps |

The second row is the kit's form with our slowest state in the default group. OpenSTA still takes
the default group's table for the fast edges, so it is as pessimistic as the old form. It gives the
conditional tables only with the variable at 0. The third and fourth rows give the same delays with
the variable at 1 and at 0. We write the fourth, so that a tool that reads only the groups without
`when` also pairs each S edge with the state that produces it. `tests/test_select_arcs.py` runs
OpenSTA on a written mux model in both settings, with the slower state in each of the two groups.

signoff's liberty and arcs checks accept the fourth form. They simulate each conditional group in
its own state and each group without `when` in the states that give its sense. On a configuration
that held only the two muxes they passed 30 of 30 and 139 of 139 items at tt and ss, and the whole
`signoff run` below includes them. `make lib-between` compares every group with ngspice in the
states it holds, so the S arc now counts four times.

The Verilog models follow with one state-dependent path per side state, and none for the groups
without `when`. The delays are the tt tables' cell_rise and cell_fall at the nominal point.
`tests/test_verilog.py` runs each committed mux model in Icarus Verilog with `-gspecify`, switches
S in both states, and checks that Y moves after the delay of the path of that state and that the
delays are those of the committed tt Liberty:

| cell | `if (A0 & ~A1) (S => Y)` | `if (~A0 & A1) (S => Y)` | old `(S => Y)` |
|---|---|---|---|
| swd_mux2tg_1 | 0.082, 0.084 ns | 0.101, 0.105 ns | 0.101, 0.105 ns |
| swd_mux2aoi_1 | 0.115, 0.116 ns | 0.060, 0.066 ns | 0.115, 0.116 ns |

The slower state is Y opposing S in the TG mux and Y following S in the AOI22 mux. At the nominal
point the fast state of each mux is 19 to 20 % (TG) and 43 to 48 % (AOI22) faster than the table
that both S edges used to share.

`make block-check` times the routed block's worst run of our cells in OpenSTA and again in ngspice
(`doc/block.md` has each stage):

| run | Liberty | path through the mux | OpenSTA | ngspice | apart |
|---|---|---|---|---|---|
| `make block` and `make block-check` on a18f2c8 | one non_unate group | S fall, Y rise | 311.1 ps | 239.8 ps | 30 % |
| CI of b45fdfe | one non_unate group | S fall, Y rise | 281 ps | 213 ps | 32 % |
| `make test` on 4fbebeb | a group per state and per sense | S fall, Y fall | 296.1 ps | 278.4 ps | 6.4 % |

The worst path moved to the slower state of the AOI22 mux, and the mux stage now agrees within 3 %.

## Three-state outputs

A slice buffers A onto Z while EN is high and leaves Z floating while EN is low
(`three_state : "!EN"`). Its Liberty has three timing groups on Z and an off-state capacitance.

| figure | measured as |
|---|---|
| A to Z, combinational | as a row cell's arc, with EN high |
| EN to Z, `three_state_enable` | EN rises with A held; Z starts at the other rail (`.ic`), as a bus that another driver had taken there. cell_rise and rise_transition with A high, cell_fall and fall_transition with A low, 50 % and 20 to 80 % as above |
| EN to Z, `three_state_disable` | see below; cell_rise and rise_transition are 0 to Z (A low), cell_fall and fall_transition 1 to Z (A high) |
| Z capacitance | charge into Z over a full swing, divided by the supply, with EN low and Z driven by a ramp at the nominal slew; the larger over A low and A high, for each edge. `capacitance` is the mean of the two edges |
| EN capacitance | rise from the enable runs, fall from the disable runs, at the nominal slew |
| energy | A to Z and EN to Z (enable) as for a row cell; the disable edge's energy is on EN (see Passive input energy) |
| leakage | every state of A and EN; with EN low, Z floats at the operating point |

### Disable arcs

A bus designer reads the disable arc as the time after which another driver may take the net, so
we measure it as that hand-over. In the second run of each slew of `benches/liberty/disable.sp`
the enabled slice holds Z while a resistor pulls Z toward the other rail, as the next driver of the
bus would. The pull is 100 kOhm over the cell's drive, which is 25 kOhm for the x1 slices and
6.25 kOhm for the x4 ones, so it takes the same share of every drive's strength, as the loads of
the grid do. Against it the enabled x1 slices hold Z within 0.029 V of its rail at tt and within
0.06 V (5.6 % of 1.08 V) at ss. Then EN falls, and the disable delay runs from EN's 50 % crossing
to the last time Z passes 20 % of the supply away from the level it held. By then the driver has
fallen to a quarter of the pull's strength.

A run is refused when the enabled driver holds Z 10 % or more of the supply away from its rail, or
when Z ends less than 40 % away from the level it held. The output's own capacitance and the pull
make a time constant of about 160 ps at every drive (25 kOhm and 6.44 fF for swd_slicecc_1), so
even a driver that let go at once would show about 37 ps.

Two choices come from trials at 10 % of the supply at tt, which were not kept. The crossing taken
is the last one because EN's edge couples into Z and can throw it across a threshold and back
before the driver has let go. A scratch deck with the same pull and the first crossing put
swd_slicecc_1 from 1 at -1.0 ps at 0.005 ns and at 89.0 ps at 0.02 ns. The share is 20 % because
in the clocked slices Z creeps away from 0 while EN slows the NMOS next to it, and at 10 % the
creep met the threshold. With the last crossing, `make lib` on the uncommitted tree gave
swd_slicecc_1 from 0 26.3 ps at 0.02 ns and 26.0 ps at 0.05 ns, and `make lib-between` found
28.85 ps at 0.035 ns, 2.7 ps above the table.

The disable transition comes from the first run, in which Z is held at half the supply by a voltage
source, so that the enabled driver carries a large current i_on into it until it turns off. With
f = i / i_on, the transition is 3.6 times the integral of f (1 - f) over the run, with f clipped to
0 .. 1, which is the 20 to 80 % time of a current that falls along a straight line. The charge that
still reaches Z after EN's 50 % crossing, over i_on, is the current's delay. It was the Liberty's
disable delay until the hand-over replaced it, and `make lib` still prints it beside the hand-over
at the nominal slew. Neither run sees the grid's load, so each row of a disable table holds one
value for all its loads.

The hand-over delay is below zero only at ss, in the clocked slices from 0 (A low) at 0.4 ns and
slower. There the NMOS next to Z is gated by EN itself, and as EN falls toward 50 % the pull wins
before EN gets there. In swd_slicecc_1 at 0.8 ns, Z passes 0.257 V (0.041 V held plus 0.216 V)
54.9 ps before EN's 50 % crossing, while EN is still at 0.584 V, and Z is at 0.375 V by the time EN
reaches 0.54 V. The table holds -54.9 ps there. From 1 (A high) the clocked slice turns off through
the ENB inverter, which drives the gates of all four PMOS stacks, and is the slow edge. In the
split-gate slices the NOR and NAND lie between EN and the final pair, so every hand-over delay is
positive and grows with the slew.

At the nominal slew (0.05 ns), tt, as `make lib` printed it at 817a3fb:

| cell | hand-over 0-Z / 1-Z (ps) | current's delay 0-Z / 1-Z (ps) | transition 0-Z / 1-Z (ps) |
|---|---|---|---|
| swd_slicecc_1 | 38.4 / 121.0 | -3.0 / 40.5 | 28.6 / 38.7 |
| swd_slicecc_2 | 42.4 / 134.7 | -3.1 / 52.0 | 29.5 / 47.3 |
| swd_slicecc_4 | 45.9 / 164.1 | -3.2 / 72.4 | 31.1 / 66.1 |
| swd_slicesg_1 | 99.1 / 77.8 | 60.8 / 32.0 | 16.4 / 25.1 |
| swd_slicesg_2 | 113.9 / 75.1 | 77.4 / 31.8 | 19.4 / 24.3 |
| swd_slicesg_4 | 137.9 / 73.0 | 100.3 / 31.8 | 25.1 / 24.2 |

The kit's sg13g2_ebufn_2, run from the kit's SPICE through the same deck with the pull of its
name's drive (50 kOhm), gives 139.5 ps from 0 and 115.1 ps from 1 at the kit's slew of 0.0966 ns,
where the kit's tables give 74.3 and 27.6 ps (test `test_ebufn_disable_beside_the_kit` of
`tests/test_liberty_hand.py`, at 817a3fb). Both put 0 to Z, which goes through the TE_B inverter, as
the slower edge. Our figures are 1.9 and 4.2 times the kit's. The kit's Liberty does not state its disable measure,
and its 1 to Z table stays at 27.6 ps from 0.019 to 0.17 ns, where a PMOS that TE_B turns off
itself can only let go later as the slew grows.

At the nominal point (0.05 ns, 0.04 pF of external load), tt:

| cell | area (um2) | Z off (fF) | C_A (fF) | C_EN (fF) | A to Z rise / fall (ps) | enable rise / fall (ps) | hand-over 0-Z / 1-Z (ps) | leakage (pW) |
|---|---|---|---|---|---|---|---|---|
| swd_slicecc_1 | 23.59 | 6.44 | 3.54 | 8.60 | 170.3 / 160.4 | 135.3 / 80.3 | 38.4 / 121.0 | 270 |
| swd_slicesg_1 | 21.77 | 3.90 | 7.04 | 6.61 | 142.1 / 144.9 | 142.2 / 173.8 | 99.1 / 77.8 | 239 |

The split-gate slice puts half the off-state capacitance on Z: four drains on one contacted column
a row, against eight stacked drains in the clocked slice. At ss the off-state capacitances are
6.57 and 3.97 fF.

### Load index of Z

A disabled slice still loads its bus with its off-state capacitance, so STA adds the capacitance
of a three-state pin to the net that the pin drives (`rise_capacitance` on a rising edge and
`fall_capacitance` on a falling one). The extracted netlist that we simulate already holds that
capacitance on Z. The tables on Z are therefore indexed by the total capacitance on the net, the
pin's own included, as the kit indexes its ebufn tables. We still simulate the grid's external
loads and write each index as the external load plus the pin's own capacitance at that corner. The
rise tables (cell_rise, rise_transition, rise_power and the 0 to Z disable tables) take
`rise_capacitance`, and the fall tables take `fall_capacitance`. These tables carry their own
`index_1` and `index_2`, written with ten digits so that the pin's value taken off again gives the
grid's loads exactly. For swd_slicecc_1 at tt the rise tables start at 0.01443743 pF, which is
8 fF plus 6.43743 fF. min_capacitance and max_capacitance move with the index by the mean of the
two edges. Row-cell outputs carry no capacitance and keep the template's grid.

Every reader of these tables accounts for the pin's capacitance in the same way.

| reader | reads a table on Z at |
|---|---|
| `swidri lib --between` | the midpoint of the grid's external loads, where ngspice runs, plus the pin's capacitance |
| `make liberty-check` | every index point of the disable tables, and fails where the index less the pin's capacitance is no external load of the grid |
| Verilog specify delays | the nominal external load plus the pin's capacitance, so the delays are unchanged |
| `swidri compare --load` | the given external load plus each library's own pin capacitance, the kit's included |

Before this change the tables were indexed by the external load alone, so STA read a slice alone
on its net one own capacitance too heavy, and a driver of N slices on one net N of them too heavy.
`tests/test_three_state_load.py` shows this in a second simulation. OpenSTA times A to Z of
swd_slicecc_1 and swd_slicesg_1 with the tt Liberty, on 8 and 40 fF given by `set_load` on the output port and with a 0.05 ns input
transition. ngspice simulates the extracted slice on the same capacitor and input ramp, and the two
must agree within 5 % or 2 ps. The figures are from
`PYTHONPATH=src .venv/bin/python -m pytest -q -s tests/test_three_state_load.py`, run once on the
Liberty committed before this change (copied to `build/lib/`) and once on the one that `make lib`
wrote on 55deca7.

| cell | external load (fF) | STA's net load (fF) | ngspice rise / fall (ps) | OpenSTA before (ps) | OpenSTA now (ps) |
|---|---|---|---|---|---|
| swd_slicecc_1 | 8 | 14.44 | 117.2 / 116.2 | 128.1 / 125.5 (+9.4 / +8.0 %) | 117.1 / 116.1 |
| swd_slicecc_1 | 40 | 46.44 | 170.3 / 160.4 | 180.7 / 168.7 (+6.1 / +5.2 %) | 170.3 / 160.3 |
| swd_slicesg_1 | 8 | 11.90 | 90.6 / 96.4 | 97.2 / 102.8 (+7.3 / +6.6 %) | 90.6 / 96.4 |
| swd_slicesg_1 | 40 | 43.90 | 142.1 / 144.9 | 148.1 / 150.3 (+4.2 / +3.7 %) | 142.1 / 144.9 |

Before the change six of the eight points missed the limit. Now OpenSTA reads the table at the
point that ngspice simulated, and the two agree within 0.1 %. On the same Liberty `make lib-between`
found no point outside 5 % or 2 ps at either corner, and `make liberty-check` passed all its points.

Note that signoff's arcs check places a table's load index on Z as an external capacitor, beside the
off-state capacitance that the extracted netlist already holds, so it simulates every point on Z one
own capacitance heavier than STA reads it. On this Liberty
`signoff run signoff/swidri.toml --only liberty,arcs` failed 30 of the 96 delay and slew items of the
slices, with ngspice 5.7 to 32.5 % slower than the table, and passed every item of the row cells.

## Passive input energy

An input edge that switches no output still charges nodes inside the cell, such as the ab inverter
of a disabled slice or the SB inverter of a mux. Such an input carries an `internal_power` group of
its own, with `rise_power` and `fall_power` on the input slew alone (template `passive_8` for the row
cells and `passive_10` for the slices), and a `when` that names the states in which the edge switches
nothing. The kit writes `sg13g2_ebufn_2` and S of `sg13g2_mux2_1` the same way. Neither library has
pg_pin groups, so these groups have no `related_pg_pin`, like our other power groups.

| cells | pin | `when` | side states run | edges |
|---|---|---|---|---|
| slices | A | `!EN` | EN low | both |
| slices | EN | none | A low and A high | fall (`rise_power` is 0) |
| muxes | A0 | `S` | S high, A1 low and high | both |
| muxes | A1 | `!S` | S low, A0 low and high | both |
| muxes | S | `(!A0&!A1) \| (A0&A1)` | A0 and A1 both low or both high | both |

The states follow from each cell's function and three-state condition (`passive_inputs` in
`src/swidri/liberty/syntax.py`). An edge is passive where the output keeps its level or floats on
both sides of it,
and the EN fall that leaves Z floating is passive as well. The EN rise that enables Z belongs to the
enable arc, whose energy Z already carries, so EN's `rise_power` is zero. Where an edge is passive in
two states, each point holds the larger energy, as the timing tables hold the slower state. OpenSTA
adds each group at the pin's toggle rate, weighted by the probability of its `when`.

`benches/liberty/passive.sp` runs one side state over the grid's slews, each edge from the operating
point, with the nominal load on the output (0.01 pF times the drive). A slice's Z sits on a bus, and
without the load a floating Z moves further under the coupling of A and EN. The disable edge of
swd_slicecc_1 then cost 7.97 fJ instead of 9.92 fJ (0.005 ns, tt), while the muxes moved by less than
1 %. The energy has the convention of the arcs: the supply times the mean of the charge drawn from
VDD and the charge returned to VSS over the edge, less each source's leakage. The edge is taken to end where the supply current has returned to leakage, which can take
long, because a floating output or a stack node that the edge leaves between two off devices
relaxes through them. S falling in swd_mux2aoi_1 with A0 = A1 = 1 at 0.005 ns (tt) is one of the
slowest cases:

| time after the edge starts | VDD current | energy from VDD so far, less leakage |
|---|---|---|
| 0.2 ns | 1.6 uA | 17.84 fJ |
| 1 ns | 147 nA | 18.23 fJ |
| 10 ns | 12 nA | 18.59 fJ |
| 100 ns | 1.3 nA | 18.90 fJ |
| 549 ns, returned to leakage | 0.39 nA | 19.10 fJ |
| 2 us, end of the run | 0.25 nA | 19.16 fJ |

A run as long as the timing runs would have missed about 1 fJ. Each run therefore lasts the ramp
and 2 us, with ngspice choosing its own steps after the ramp (at most 10 ns) at reltol 3e-5. At
reltol 1e-5 the charge stayed within 0.1 % of a run on a fixed fine step in five cases, and 3e-5
moved no energy of swd_slicecc_4 or swd_mux2aoi_1 at tt by more than 0.7 % against 1e-5. We took
3e-5, with reltol 3e-4 for the arcs and the run length below, to keep CI inside its CPU budget. The current has returned
to leakage once it stays within half the larger of the leakage before the edge and at the end of
the run (20 pA at least), for VDD and VSS alike, and a run in which that happens later than 1.2 us
fails the characterisation. In `make lib` the latest return was at 617 ns at tt (swd_slicecc_4, A falling
with EN low) and at 300 ns at ss.

The leakage taken off is the run's own current over its last fifth. The leakage runs would not do:
over 2 us at ss the leakage is worth more than the edge, they count the inputs' gate current as
well, and they find floating nodes at other levels (Z of swd_slicecc_1 with A and EN low is at
0.74 V in the operating point and at 1.19 V after A falls).

At the nominal slew (0.05 ns), tt, from the `make lib` of 55deca7:

| cell | pin | `when` | rise (fJ) | fall (fJ) |
|---|---|---|---|---|
| swd_mux2tg_1 | A0 | `S` | 0.35 | -0.34 |
| swd_mux2tg_1 | A1 | `!S` | -0.42 | 0.43 |
| swd_mux2tg_1 | S | `(!A0&!A1) \| (A0&A1)` | 3.49 | 3.16 |
| swd_mux2aoi_1 | A0 | `S` | -0.05 | 0.66 |
| swd_mux2aoi_1 | A1 | `!S` | 2.19 | 2.09 |
| swd_mux2aoi_1 | S | `(!A0&!A1) \| (A0&A1)` | 10.73 | 14.95 |
| swd_slicecc_1 | A | `!EN` | 8.96 | 7.33 |
| swd_slicecc_1 | EN |  | 0.00 | 3.63 |
| swd_slicecc_2 | A | `!EN` | 16.81 | 14.02 |
| swd_slicecc_2 | EN |  | 0.00 | 6.06 |
| swd_slicecc_4 | A | `!EN` | 33.35 | 27.81 |
| swd_slicecc_4 | EN |  | 0.00 | 10.69 |
| swd_slicesg_1 | A | `!EN` | 0.07 | 0.81 |
| swd_slicesg_1 | EN |  | 0.00 | 6.76 |
| swd_slicesg_2 | A | `!EN` | 0.17 | 1.59 |
| swd_slicesg_2 | EN |  | 0.00 | 13.55 |
| swd_slicesg_4 | A | `!EN` | 0.24 | 3.29 |
| swd_slicesg_4 | EN |  | 0.00 | 24.73 |

Negative entries are real and small. The unselected input of swd_mux2tg_1 charges only its own
diffusions, whose n-well is VDD, so one edge gives back about what the other takes (0.35 and
-0.34 fJ for A0). Rise plus fall is what a cycle costs.

signoff's arcs check simulates rise plus fall of every passive group again, except EN's, which it
notes as not simulated because every EN sequence also enables Z. Every such item passed at tt and
ss in the run of 55deca7.

### A hand estimate

`tests/test_liberty_hand.py` also sums what A of a disabled swd_slicecc_1 charges. With EN low, A
turns only the ab inverter, which drives the gates of the four stack pairs. Over a cycle of A the
supply charges every capacitance of ab once, so rise plus fall should be about C_ab VDD^2.

| part of C_ab | figure |
|---|---|
| gates on ab, C_g 1.71 fF/um times 6.40 um | 10.94 fF |
| inverter drains on ab, C_p 0.806 fF/um times 1.60 um | 1.29 fF |
| extracted wiring on ab, the A to ab part counted twice | 2.59 fF |
| C_ab | 14.83 fF |
| C_ab VDD^2 | 21.35 fJ |
| table, rise plus fall at 0.05 ns | 8.96 + 7.33 = 16.29 fJ |

The table is 0.76 of the hand sum, and the test asks for 0.5 to 2. The sum probably runs high
because C_g was measured on an inverter whose drain swings against its gate. The figures are from
`PYTHONPATH=src .venv/bin/python -m pytest -q -s tests/test_liberty_hand.py -k passive` on the tt
Liberty of `make lib`.

## Grid

`benches/liberty/grid.yaml` holds the grid. For the row cells the slews are 0.005, 0.02, 0.05,
0.1, 0.2, 0.3, 0.4 and 0.8 ns, and the loads are 0.5, 2, 5, 10, 20, 40 and 80 fF times the cell's
drive (1 for the muxes, 1 to 8 for the inverters). The largest load is the output's
max_capacitance and the smallest its min_capacitance, each with the pin's own capacitance added on
a three-state output.

The slices have a grid of their own, with drive 4: eight x1 slices share 300 fF, and one slice may
drive it alone, so the loads are 8, 20, 40, 80, 160 and 320 fF. They start at 8 fF because on 2 fF
the clocked slice's enable edge shares the charge of its floating stack nodes with Z in a step that
crosses 20 % of the supply at some slews and not at others, which no table interpolates (its rise
transition on 2 fF was 66.8 ps at 0.005 ns and 39.7 ps at 0.1 ns, against 45.6 and 46.9 ps on
8 fF). The slews are those of the row cells with 0.01 ns, where the disable transitions bend
sharply, and 0.6 ns, where the clocked slice's enable fall bends on light loads.

The x2 and x4 slices take the same grid at drive 8 and 16, so their loads run from 16 and 32 fF. On
32 fF `swd_slicecc_4` showed the same step: its enable rise transition was 155 ps at 0.005 ns and
72.6 ps at 0.02 ns, and `make lib-between` found the table 52 % above ngspice at 56 fF. Its sixteen
stacks hold four times the stack-node charge of x1 while its enable inverter is the x1 one, which
probably makes the enable edge slow against the final stage. Its loads start at 80 fF, where the
transition is 90 ps at every slew, and two x4 slices on 300 fF see 150 fF each.

The grid was chosen so that a timer's bilinear interpolation holds within 5 % or 2 ps of ngspice
between points. `make lib-between` simulates the centre of every grid cell of every timing table
and compares it with the interpolated table. A first grid without the 0.3 ns slew missed at ss in
three points of the S to Y fall transition of swd_mux2aoi_1 (up to 8.6 %), where the output edge
changes shape as S slows down past the internal SB inverter. The 0.3 ns point was added. On the
row cells' grid at drive 4 the slices missed only in swd_slicecc_1's EN arcs: the enable rise
transition and fall delay between 2 and 8 fF, and the disable transitions between 0.005 and
0.02 ns. Without the 0.6 ns slew, the enable fall delay at 0.6 ns and 14 fF missed by 5.1 % (6.4 ps)
at tt. With the slices' own grid above, `make lib-between` on the Liberty of 4fbebeb gave:

| corner | points | outside 5 % or 2 ps | largest relative error |
|---|---|---|---|
| tt | 5820 | 0 | 9.5 % (swd_slicecc_1 disable rise_transition, 0.0075 ns) |
| ss | 5820 | 0 | 7.5 % (swd_slicecc_4 disable rise_transition, 0.0075 ns) |

The 1008 points more than on the Liberty of 817a3fb (4812 at each corner) are the muxes' S arcs,
which are now four timing groups each instead of one.

The largest relative errors lie on figures of a few ps, where the 2 ps floor applies. The disable
tables count once for each load of a row, as a timer reads them.

## Checks

`signoff run signoff/swidri.toml` re-simulates one grid point of every delay and slew table, each
sharp bend, pin capacitance, three leakage states and each pin's rise plus fall energy, at tt and ss.
For the slices this takes in the A to Z and enable arcs (with Z starting at the other rail), the
capacitance of A and EN, and the leakage with EN high. In the `make test` of 4fbebeb its arcs check
passed 445 of 475 items. The 30 that failed are tables on a slice's Z, each under a `tool:` row of
`signoff/pending` (see Load index of Z), and all 139 items of the two muxes passed. Its liberty
(140 items), logic (65) and rebuilt (43) checks passed. It does not simulate the disable arcs or
compare Z's capacitance, which our own check below does.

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

## Our Liberty check

signoff's arcs check compares neither a three-state output's capacitance nor the
`three_state_disable` arcs (it notes the latter as not simulated). `make liberty-check`
(`src/swidri/liberty/check.py`) checks them against the Liberty of each corner, for every
three-state output of the characterised cells. Its decks are its own: PULSE sources, one run per
side state and slew, ngspice writing only the waveforms, and the charges and the disable figures
worked out in Python from them. The definitions above are shared with the characteriser; the
simulation is not.

- Off-state capacitance: Z driven up and then down by a PULSE at the nominal slew with EN low, in
  every state that floats Z; the charge into Z over each edge, divided by the supply, the larger
  over the states, against `rise_capacitance`, `fall_capacitance` and `capacitance` of Z.
- Disable arcs: each slew of the grid and each level of A, with two copies of the cell on one EN
  pulse, one holding Z at half the supply and one pulled toward the other rail as above. The
  hand-over delay of the pulled copy and the transition of the held one, against every load of the
  four disable tables. The runs stop 0.5 ns after the edge.
- Load index: every load of the disable tables, less Z's own capacitance, must be a load of the
  grid (see Load index of Z).

The check fails where the Liberty differs from its measurement by more than:

| figure | tolerance |
|---|---|
| off-state capacitance | 5 % |
| disable delay and transition | 5 % or 2 ps |

A failure names the cell and corner, the pin and the figure, such as
`swd_slicecc_1/tt Z rise_capacitance: off-state capacitance 3.219 fF in Liberty, 6.438 fF in
ngspice, beyond 5 %`. A missing Liberty, cell, pin, attribute or table, a garbled Liberty or
waveform file, a missing extracted netlist or a driver that does not turn off fails the check too.
On the Liberty of `make lib` at 817a3fb it passed 2836 of 2836 points at tt and ss. The largest
differences were 0.05 % for the off-state capacitances, 0.15 ps for the hand-over delays and
1.28 ps for the transitions (swd_slicecc_4 from 1 at ss). The two decks sample their waveforms with
different time steps: the characteriser's follows the ramp, and the check's starts at 0.5 ps and
may grow to 1 ps (a fixed 0.5 ps step until the CI budget work; doc/ci.md gives what the change
moved).

The locked fault `liberty_offstate_cap_halved` (`tests/faults/liberty_offstate_cap_halved.patch`)
halves the off-state capacitance that the characteriser writes. In the copy that `signoff run`
plants it in, `make lib` wrote 3.219 fF for swd_slicecc_1 at tt, and `make liberty-check` failed
on all twelve capacitance figures (both slices, three attributes, two corners), each 50 % off,
while the 960 disable points held. That run was made before the hand-over and the x2 and x4
slices.

### Against a hand sum

`tests/test_liberty_hand.py` sets Z's capacitance in the tt Liberty beside a hand sum from the
extracted netlist: C_p of the engine parameters (0.806 fF per um) times the width of every device
with a drain on Z, plus every extracted capacitor on Z. The other nets are held while Z swings, so
each capacitor counts once.

| cell | devices on Z | width (um) | C_p sum (fF) | wiring (fF) | hand sum (fF) | Liberty (fF) | Liberty / sum |
|---|---|---|---|---|---|---|---|
| swd_slicecc_1 | 8 | 6.40 | 5.16 | 2.93 | 8.08 | 6.44 | 0.796 |
| swd_slicesg_1 | 4 | 3.20 | 2.58 | 2.14 | 4.72 | 3.90 | 0.826 |

C_p was measured on an inverter whose drain is its own, while in both slices two devices share
each Z drain column, so the sum runs about 20 % high. The test asks for a ratio of 0.7 to 1.1, which
a halved (about 0.4) or doubled (about 1.6) value fails.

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

The ff corner is not characterised (pending `views:ff_corner`).
