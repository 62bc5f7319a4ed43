* One Liberty point by hand: {{cell}}, {{pin}} to Y, at {{corner}}
{{models}}
.include {{netlist}}
.temp {{temp}}
.param vdd={{vdd}} slew={{slew}} load={{load}}
.param edge={slew/0.6} start=0.1n settle=1n

* Two copies of the cell, one for each input edge. Each edge starts from its own operating point,
* because inner nodes of stacked cells drift while an input is held, so a second edge in the same
* run would depend on how long the first was held.
xup {{ports_up}} {{cell}}
xdown {{ports_down}} {{cell}}
cup up_y 0 {load}
cdown down_y 0 {load}

vsupply vdd 0 {vdd}
vground vss 0 0
vhigh hi 0 {vdd}
vlow lo 0 0
vup up 0 pulse(0 {vdd} {start} {edge} {edge} 1 2)
vdown down 0 pulse({vdd} 0 {start} {edge} {edge} 1 2)

.options reltol=1e-4 abstol=1e-13
.tran 0.2p {start + edge + settle}

* input ramp
.meas tran up_20 when v(up)='0.2*vdd' rise=1
.meas tran up_80 when v(up)='0.8*vdd' rise=1
.meas tran input_slew param='up_80 - up_20'
.meas tran up_50 when v(up)='0.5*vdd' rise=1
.meas tran down_50 when v(down)='0.5*vdd' fall=1

* output edges, inverted from the input
.meas tran up_y_80 when v(up_y)='0.8*vdd' fall=1
.meas tran up_y_50 when v(up_y)='0.5*vdd' fall=1
.meas tran up_y_20 when v(up_y)='0.2*vdd' fall=1
.meas tran down_y_20 when v(down_y)='0.2*vdd' rise=1
.meas tran down_y_50 when v(down_y)='0.5*vdd' rise=1
.meas tran down_y_80 when v(down_y)='0.8*vdd' rise=1

.meas tran cell_fall param='up_y_50 - up_50'
.meas tran fall_transition param='up_y_20 - up_y_80'
.meas tran cell_rise param='down_y_50 - down_50'
.meas tran rise_transition param='down_y_80 - down_y_20'
.end
