# The routed block

A row cell only counts once it places and routes in a real block beside the kit's cells. `make block`
takes a small design through OpenROAD-flow-scripts for ihp-sg13g2, from Verilog to `6_final`, with
every Swidri row cell in it, and signoff's `routed` check then runs the kit's DRC and LVS on the
block's GDS and checks that each of our cells in it is the one drawn now.

## Design

`swd_serialiser` (`flow/swd_serialiser.v`) is a four-lane 2:1 serialiser. Kit flip-flops hold the
two bits of each lane and a phase flip-flop toggles every clock. Each lane drives A0, A1 and S of
one of our muxes through `swd_inv_1`, as the study's benches do (DR15), and two taper inverters
follow the mux, so every lane sends its bits true at the clock rate.

| lane | mux | tapers |
|---|---|---|
| 0 | `swd_mux2tg_1` | `swd_inv_2`, `swd_inv_8` |
| 1 | `swd_mux2aoi_1` | `swd_inv_2`, `swd_inv_8` |
| 2 | `swd_mux2tg_1` | `swd_inv_1`, `swd_inv_4` |
| 3 | `swd_mux2aoi_1` | `swd_inv_1`, `swd_inv_4` |

The flow reads our LEF from `lef/`, the tt Liberty from `build/lib/` and the GDS from `build/gds/`.
Synthesis and the resizer must not use our cells, so they are in `DONT_USE_CELLS`. They also carry
no `cell_footprint`, so the resizer has nothing to swap the instantiated ones for. We tried
`set_dont_touch` on our instances first, but the resizer then stopped with RSZ-3006 where it wanted
to buffer the phase net that feeds them. The fill uses the kit's fill cells alone, and `OR_SEED` is
fixed.

`flow/place_under_straps.tcl` fixes `mux0` (TG) under the VSS TopMetal1 strap and `mux1` (AOI22)
under the VDD strap, each with its S stripe in the strap's shadow. The grid drops a via stack with
a Metal2 pad wherever a strap crosses a rail of its own net. In the routed GDS these pads end
0.455 um from the S stripe of each mux, at the VSS rail above `mux0` and at the VDD rail below
`mux1`, which is the case that DR5 was about. In the first run, without that script, no mux landed
under a strap.

## Figures

From `make block` on commit a18f2c8, tt corner (`typ_1p20V_25C`), clock period 2.0 ns, with 20 %
of the period as input and output delay and 20 fF on each output.

| figure | value |
|---|---|
| die | 93.59 x 93.59 um |
| core | 58.08 x 56.70 um (3293 um2) |
| cell area without fill | 954 um2 (29 % of the core) |
| instances | 61 cells and 658 fill cells |
| our cells | 14 `swd_inv_1`, 2 each of `swd_inv_2`, `_4`, `_8`, `swd_mux2tg_1` and `swd_mux2aoi_1` |
| worst setup slack | 0.55 ns (from `phase` through `lane[3].ins`, `mux3`, `tap3a` and `tap3b` to `q[3]`) |
| worst hold slack | 0.32 ns |
| flow run time | 38 s wall, 73 s CPU on 8 cores (the CI stage `block`) |

The kit cells are the nine flip-flops, eight `sg13g2_mux2_1` for the load enables, fifteen buffers
that the flow put on the ports and long nets, three clock buffers, one clock inverter and one
inverter.

## Block check

signoff does not time the block, so `make block-check` sets the block's timing beside a second
simulation once. OpenSTA reads the final netlist, the SPEF and SDC of the flow with the same two
Liberty files, and reports the worst setup path through an output of our cells. The run of our
cells on that path is then simulated in ngspice on the netlists that `signoff extract` writes. Each
net of the run becomes one capacitor, its wire capacitance plus the Liberty pin capacitance of
every load that is not simulated, while the next cell of the run is simulated itself. On this path
that leaves the wires, and on the last net the kit buffer's pin. The input is a straight ramp
with OpenSTA's slew at the first pin, the side inputs are set for OpenSTA's edges, and the slowest
side state is kept, as in our Liberty. The two delays must agree within 10 %.

On commit a18f2c8 they do not:

| stage | edges | OpenSTA (ps) | ngspice (ps) |
|---|---|---|---|
| `lane[3].ins` (`swd_inv_1`) | A rise, Y fall | 117.6 | 106.8 |
| `mux3` (`swd_mux2aoi_1`) | S fall, Y rise | 107.7 | 49.5 |
| `tap3a` (`swd_inv_1`) | A rise, Y fall | 60.2 | 55.6 |
| `tap3b` (`swd_inv_4`) | A fall, Y rise | 24.8 | 28.0 |
| run | from 201.5 ps input slew | 311.1 | 239.8 |

The run is 30 % apart, and almost all of it is the mux. Our Liberty wrote the S to Y arc of both
muxes as one `non_unate` timing group whose `cell_rise` held the slower side state. Y rises on S
rising with A0 = 1 and A1 = 0, and on S falling with A0 = 0 and A1 = 1. OpenSTA had only the one
table, so it timed the falling S with the rising S's delay. The same run with S rising takes
108.3 ps in ngspice, which is what OpenSTA gave. The kit's `sg13g2_mux2_1` writes one unate timing
group per side state with `when` and `sdf_cond`, and OpenSTA then pairs each S edge with its own
table (0.143 ns for S rising and 0.178 ns for S falling to X rising, at 0.1 ns and 10 fF). The CI
run of b45fdfe, on a block routed again since a18f2c8, gave 281 ps against 213 ps on the same
four stages.

Since 4fbebeb the S arc is one group per side state, plus one group without `when` for each sense
(`doc/characterisation.md`, Select arcs). The flow now finds its worst path through our cells with
S falling and Y falling, the slower state of the AOI22 mux. With the old table it was S falling
and Y rising, timed with the slower state's table. From `make test` on 4fbebeb (the block routed by the same
run, worst setup slack 0.576 ns):

| stage | edges | OpenSTA (ps) | ngspice (ps) |
|---|---|---|---|
| `lane[3].ins` (`swd_inv_1`) | A rise, Y fall | 100.9 | 93.6 |
| `mux3` (`swd_mux2aoi_1`) | S fall, Y fall (A0 = 1, A1 = 0) | 105.9 | 102.7 |
| `tap3a` (`swd_inv_1`) | A fall, Y rise | 61.7 | 52.4 |
| `tap3b` (`swd_inv_4`) | A rise, Y fall | 26.6 | 29.7 |
| run | from 153.5 ps input slew | 296.1 | 278.4 |

The run is 6.4 % apart, inside the 10 %, and `block-check:path` is off the pending list. The mux
stage now agrees within 3 %. Two stages still run slow in OpenSTA. The first inverter carries the S
pin capacitance of the mux from our Liberty, which is the larger of its side states, while the
simulated mux sits in one state (7.8 % slow). `tap3a` is 18 % slow. Part of that is the slew,
because OpenSTA keeps one slew per pin and edge, the slowest of every arc that reaches the pin. At
the mux's Y that is the A0 arc's 55.4 ps, where the S arc on this path gives 49.9 ps, and the
inverter's table at 49.9 ps gives 59.7 ps, 2.3 ps less. The rest was not traced. A likely part is
the load, since `tap3b`'s A counts with its Liberty capacitance, the charge of a full swing, while
ngspice simulates `tap3b` itself.

The check's own cases are in `tests/test_block.py`. Its parser reads
`tests/fixtures/block_sta.out`, which is OpenSTA's output from the run of a18f2c8.
