* Output slices enabled in parallel on 300 fF, tt, 1.2 V, 25 C
* make slice-benches runs it in an empty folder holding the kit's .spiceinit with set num_threads=1
* added, copies of build/extracted/swd_inv_8.spice and of the slice's extracted netlist, the slice's
* wrapper (wrap_CELL.sp) as slice.sp, and row8.inc, row4.inc or row2.inc as row.inc.
.lib cornerMOSlv.lib mos_tt
.include swd_inv_8.spice
.include slice.sp
.include row.inc
.param vdd=1.2
.temp 25

vdd vdd 0 {vdd}
vin in 0 pulse(0 {vdd} 200p 50p 50p 1.95n 4n)

* driver
xdrive in a vdd 0 swd_inv_8

* slices and load
xrow a vdd z vdd 0 row
cload z 0 300f

.tran 2p 4.2n

* The driver inverts, so A falls at 0.2 ns and rises at 2.2 ns, and Z follows A
.meas tran tphl trig v(a) val='vdd/2' fall=1 targ v(z) val='vdd/2' fall=1
.meas tran tplh trig v(a) val='vdd/2' rise=1 targ v(z) val='vdd/2' rise=1
.meas tran tphl_in trig v(in) val='vdd/2' rise=1 targ v(z) val='vdd/2' fall=1
.meas tran tplh_in trig v(in) val='vdd/2' fall=1 targ v(z) val='vdd/2' rise=1

* edges, 20 to 80 %
.meas tran tfall trig v(z) val='0.8*vdd' fall=1 targ v(z) val='0.2*vdd' fall=1
.meas tran trise trig v(z) val='0.2*vdd' rise=1 targ v(z) val='0.8*vdd' rise=1
.meas tran a_fall trig v(a) val='0.8*vdd' fall=1 targ v(a) val='0.2*vdd' fall=1
.meas tran a_rise trig v(a) val='0.2*vdd' rise=1 targ v(a) val='0.8*vdd' rise=1

* swing and overshoot
.meas tran z_low find v(z) at=2.15n
.meas tran z_high find v(z) at=4.15n
.meas tran z_min min v(z)
.meas tran z_max max v(z)
.end
