* Output slices disabled, Z held at 0 V and then at 1.2 V, tt, 25 C
* make slice-benches runs it like slice_on.sp, in its own folder with the same files.
.lib cornerMOSlv.lib mos_tt
.include swd_inv_8.spice
.include slice.sp
.include row.inc
.param vdd=1.2
.temp 25

vdd vdd 0 {vdd}
vin in 0 pulse(0 {vdd} 1n 50p 50p 0.95n 2n)
xdrive in a vdd 0 swd_inv_8

* The slices get their own rails through 0 V sources, which read the current into VDD and out
* of VSS. i(vz) is positive when the slices push current out of Z.
vdd_slices vdd vdd_s 0
vss_slices vss_s 0 0
vz z 0 pwl(0 0 10n 0 10.1n {vdd} 20n {vdd})

xrow a 0 z vdd_s vss_s row

* The transient is started from the .control block below. A .tran line would be run a second
* time by ngspice -b after the block.
* A falls at every odd and rises at every even nanosecond. Averages span two whole periods after
* two periods of warm-up, because the floating inner nodes need a few edges to settle.

* Z at 0 V
.meas tran idd_z0 avg i(vdd_slices) from=5n to=9n
.meas tran iz_z0 avg i(vz) from=5n to=9n
.meas tran iz_z0_max max i(vz) from=5n to=9n
.meas tran iz_z0_min min i(vz) from=5n to=9n
.meas tran qz_z0_afall integ i(vz) from=6.9n to=7.9n
.meas tran qz_z0_arise integ i(vz) from=7.9n to=8.9n

* Z at 1.2 V
.meas tran idd_z1 avg i(vdd_slices) from=15n to=19n
.meas tran iz_z1 avg i(vz) from=15n to=19n
.meas tran iz_z1_max max i(vz) from=15n to=19n
.meas tran iz_z1_min min i(vz) from=15n to=19n
.meas tran qz_z1_afall integ i(vz) from=16.9n to=17.9n
.meas tran qz_z1_arise integ i(vz) from=17.9n to=18.9n

* Static leakage comes from a DC sweep. In the quiet stretches of the transient the solver's noise
* on i(vz) is far larger than the nA of leakage.
.control
tran 2p 20n
dc vin 0 1.2 1.2 vz 0 1.2 1.2
let idd_z0_ahigh = i(vdd_slices)[0]
let idd_z0_alow = i(vdd_slices)[1]
let idd_z1_ahigh = i(vdd_slices)[2]
let idd_z1_alow = i(vdd_slices)[3]
let iss_z0_ahigh = i(vss_slices)[0]
let iss_z0_alow = i(vss_slices)[1]
let iss_z1_ahigh = i(vss_slices)[2]
let iss_z1_alow = i(vss_slices)[3]
let iz_z0_ahigh = i(vz)[0]
let iz_z0_alow = i(vz)[1]
let iz_z1_ahigh = i(vz)[2]
let iz_z1_alow = i(vz)[3]
print idd_z0_ahigh idd_z0_alow idd_z1_ahigh idd_z1_alow
print iss_z0_ahigh iss_z0_alow iss_z1_ahigh iss_z1_alow
print iz_z0_ahigh iz_z0_alow iz_z1_ahigh iz_z1_alow
.endc
.end
