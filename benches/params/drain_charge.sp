* Charge into the unit inverter's output node with both devices held off, for C_p
.include setup.inc

vdd vdd 0 {vdd}
vd d 0 pulse(0 {vdd} 100p 1n 1n 1n 4n)
XN d 0 0 0 sg13_lv_nmos w={wn} l={l}
XP d vdd vdd vdd sg13_lv_pmos w={wp} l={l}

.tran 5p 3.3n
.meas tran qrise integ i(vd) from=50p to=1.15n
.meas tran qfall integ i(vd) from=2.05n to=3.2n
.end
