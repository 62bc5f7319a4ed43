* NMOS drain current at Vgs = Vds = vdd, for J_D,n
* A second device of the same size discharges 1 pF from vdd, a second measure of the same current.
.include setup.inc

vg g 0 {vdd}
vds d 0 {vdd}
XN1 d g 0 0 sg13_lv_nmos w={wn} l={l}

vgt gt 0 pulse(0 {vdd} 10p 1p 1p 1 2)
XN2 dt gt 0 0 sg13_lv_nmos w={wn} l={l}
cl dt 0 1p
.ic v(dt)={vdd}

.tran 1p 400p
.meas tran idc find i(vds) at=5p
.meas tran tdrop trig v(dt) val='vdd*0.995' fall=1 targ v(dt) val='vdd*0.945' fall=1
.end
