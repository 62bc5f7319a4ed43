* Delay of the unit inverter against its fanout, for tau and p_inv
* Each chain is a unit inverter from the source and four fanout-H stages. The measured inverter
* is the one from hHn1 to hHn2: it drives H unit inverters and is driven by one that drives H.
.include setup.inc
.include unit.sp
.include loads.sp

vdd vdd 0 {vdd}
vin in 0 pulse(0 {vdd} 200p 20p 20p 1n 2n)

X1s in h1n0 vdd 0 unit_inv
X1a h1n0 h1n1 vdd 0 fanout1
X1b h1n1 h1n2 vdd 0 fanout1
X1c h1n2 h1n3 vdd 0 fanout1
X1d h1n3 h1n4 vdd 0 fanout1

X2s in h2n0 vdd 0 unit_inv
X2a h2n0 h2n1 vdd 0 fanout2
X2b h2n1 h2n2 vdd 0 fanout2
X2c h2n2 h2n3 vdd 0 fanout2
X2d h2n3 h2n4 vdd 0 fanout2

X3s in h3n0 vdd 0 unit_inv
X3a h3n0 h3n1 vdd 0 fanout3
X3b h3n1 h3n2 vdd 0 fanout3
X3c h3n2 h3n3 vdd 0 fanout3
X3d h3n3 h3n4 vdd 0 fanout3

X4s in h4n0 vdd 0 unit_inv
X4a h4n0 h4n1 vdd 0 fanout4
X4b h4n1 h4n2 vdd 0 fanout4
X4c h4n2 h4n3 vdd 0 fanout4
X4d h4n3 h4n4 vdd 0 fanout4

X5s in h5n0 vdd 0 unit_inv
X5a h5n0 h5n1 vdd 0 fanout5
X5b h5n1 h5n2 vdd 0 fanout5
X5c h5n2 h5n3 vdd 0 fanout5
X5d h5n3 h5n4 vdd 0 fanout5

X6s in h6n0 vdd 0 unit_inv
X6a h6n0 h6n1 vdd 0 fanout6
X6b h6n1 h6n2 vdd 0 fanout6
X6c h6n2 h6n3 vdd 0 fanout6
X6d h6n3 h6n4 vdd 0 fanout6

.tran 2p 1.8n
.meas tran fall1 trig v(h1n1) val='vdd/2' rise=1 targ v(h1n2) val='vdd/2' fall=1
.meas tran rise1 trig v(h1n1) val='vdd/2' fall=1 targ v(h1n2) val='vdd/2' rise=1
.meas tran fall2 trig v(h2n1) val='vdd/2' rise=1 targ v(h2n2) val='vdd/2' fall=1
.meas tran rise2 trig v(h2n1) val='vdd/2' fall=1 targ v(h2n2) val='vdd/2' rise=1
.meas tran fall3 trig v(h3n1) val='vdd/2' rise=1 targ v(h3n2) val='vdd/2' fall=1
.meas tran rise3 trig v(h3n1) val='vdd/2' fall=1 targ v(h3n2) val='vdd/2' rise=1
.meas tran fall4 trig v(h4n1) val='vdd/2' rise=1 targ v(h4n2) val='vdd/2' fall=1
.meas tran rise4 trig v(h4n1) val='vdd/2' fall=1 targ v(h4n2) val='vdd/2' rise=1
.meas tran fall5 trig v(h5n1) val='vdd/2' rise=1 targ v(h5n2) val='vdd/2' fall=1
.meas tran rise5 trig v(h5n1) val='vdd/2' fall=1 targ v(h5n2) val='vdd/2' rise=1
.meas tran fall6 trig v(h6n1) val='vdd/2' rise=1 targ v(h6n2) val='vdd/2' fall=1
.meas tran rise6 trig v(h6n1) val='vdd/2' fall=1 targ v(h6n2) val='vdd/2' rise=1
.end
