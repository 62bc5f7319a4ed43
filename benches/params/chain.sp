* Inverter chain sized by the engine, built of whole unit inverters and driving its load, for the delay
* stages.inc holds the chain from s0 to out, each stage a number of repeated unit_inv instances (unit.sp,
* swd_inv_1 as signoff extract writes it), and the load cload. A driver of sg13_lv devices at 1/f of
* stage 1 feeds s0, so the first stage sees the input edge of a stage of effort f.
.include setup.inc
.include unit.sp

.subckt scaled_inv a y vdd vss k=1
XN y a vss vss sg13_lv_nmos w={k*wn} l={l}
XP y a vdd vdd sg13_lv_pmos w={k*wp} l={l}
.ends

.include stages.inc

vdd vdd 0 {vdd}
vin in 0 pulse(0 {vdd} 200p 20p 20p 2n 4n)
cl out 0 {cload}

.tran 2p 4.4n
* The driver inverts, so s0 falls first and rises 2 ns later
.meas tran after_fall trig v(s0) val='vdd/2' fall=1 targ v(out) val='vdd/2' cross=1
.meas tran after_rise trig v(s0) val='vdd/2' rise=1 targ v(out) val='vdd/2' cross=2
.end
