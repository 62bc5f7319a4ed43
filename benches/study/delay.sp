* Study delay bench: one driver behind swd_inv_1 bench inverters into cload
.include setup.inc
.include bench.inc

vdd vdd 0 {vdd}
vin src 0 pulse(0 {vdd} 200p 20p 20p 3n 20n)
cl z 0 {cload}

* src passes through Xshape, so a0_in falls near 0.2 ns and rises near 3.2 ns. The long period
* keeps a second pulse out of the run, so z_after is Z settled after both edges.
.tran 2p 6.4n 0 4p

* Crossings
.meas tran in_fall when v(a0_in)='vdd/2' fall=1
.meas tran in_rise when v(a0_in)='vdd/2' rise=1
.meas tran z_fall when v(z)='vdd/2' fall=1
.meas tran z_rise when v(z)='vdd/2' rise=1

* Settled levels of Z
.meas tran z_before find v(z) at=150p
.meas tran z_between find v(z) at=3.2n
.meas tran z_after find v(z) at=6.3n
.end
