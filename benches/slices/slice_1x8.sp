* Eight output slices enabled in parallel on 300 fF, tt, 1.2 V, 25 C
* Run in an empty folder holding the kit's .spiceinit with set num_threads=1 added, copies of
* build/extracted/swd_inv_8.spice and of the slice's extracted netlist, and the slice's wrapper
* (wrap_slicecc_1.sp or wrap_slicesg_1.sp) copied as slice.sp:
*   PDK=ihp-sg13g2 ngspice -b slice_1x8.sp
.lib cornerMOSlv.lib mos_tt
.include swd_inv_8.spice
.include slice.sp
.param vdd=1.2
.temp 25

vdd vdd 0 {vdd}
vin in 0 pulse(0 {vdd} 200p 50p 50p 1.95n 4n)

* driver
xdrive in a vdd 0 swd_inv_8

* slices and load
x1 a vdd z vdd 0 slice
x2 a vdd z vdd 0 slice
x3 a vdd z vdd 0 slice
x4 a vdd z vdd 0 slice
x5 a vdd z vdd 0 slice
x6 a vdd z vdd 0 slice
x7 a vdd z vdd 0 slice
x8 a vdd z vdd 0 slice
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
