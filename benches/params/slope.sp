* Delay of a unit inverter against the fanout of the stage that drives it, for the slope factor
* In each chain the measured inverter (from n2 to n3) drives fanout 4, or fanout 2 for the second
* measure, and is driven by a chain of fanout-P stages. Its delay grows with P through its input
* edge alone.
.include setup.inc
.include unit.sp
.include loads.sp

vdd vdd 0 {vdd}
vin in 0 pulse(0 {vdd} 200p 20p 20p 2n 4n)

X4s1 in f4p1n0 vdd 0 unit_inv
X4z1 f4p1n0 f4p1n1 vdd 0 fanout1
X4a1 f4p1n1 f4p1n2 vdd 0 fanout1
X4b1 f4p1n2 f4p1n3 vdd 0 fanout1
X4c1 f4p1n3 f4p1n4 vdd 0 fanout4
X4d1 f4p1n4 f4p1n5 vdd 0 fanout4

X4s2 in f4p2n0 vdd 0 unit_inv
X4z2 f4p2n0 f4p2n1 vdd 0 fanout2
X4a2 f4p2n1 f4p2n2 vdd 0 fanout2
X4b2 f4p2n2 f4p2n3 vdd 0 fanout2
X4c2 f4p2n3 f4p2n4 vdd 0 fanout4
X4d2 f4p2n4 f4p2n5 vdd 0 fanout4

X4s3 in f4p3n0 vdd 0 unit_inv
X4z3 f4p3n0 f4p3n1 vdd 0 fanout3
X4a3 f4p3n1 f4p3n2 vdd 0 fanout3
X4b3 f4p3n2 f4p3n3 vdd 0 fanout3
X4c3 f4p3n3 f4p3n4 vdd 0 fanout4
X4d3 f4p3n4 f4p3n5 vdd 0 fanout4

X4s4 in f4p4n0 vdd 0 unit_inv
X4z4 f4p4n0 f4p4n1 vdd 0 fanout4
X4a4 f4p4n1 f4p4n2 vdd 0 fanout4
X4b4 f4p4n2 f4p4n3 vdd 0 fanout4
X4c4 f4p4n3 f4p4n4 vdd 0 fanout4
X4d4 f4p4n4 f4p4n5 vdd 0 fanout4

X4s5 in f4p5n0 vdd 0 unit_inv
X4z5 f4p5n0 f4p5n1 vdd 0 fanout5
X4a5 f4p5n1 f4p5n2 vdd 0 fanout5
X4b5 f4p5n2 f4p5n3 vdd 0 fanout5
X4c5 f4p5n3 f4p5n4 vdd 0 fanout4
X4d5 f4p5n4 f4p5n5 vdd 0 fanout4

X4s6 in f4p6n0 vdd 0 unit_inv
X4z6 f4p6n0 f4p6n1 vdd 0 fanout6
X4a6 f4p6n1 f4p6n2 vdd 0 fanout6
X4b6 f4p6n2 f4p6n3 vdd 0 fanout6
X4c6 f4p6n3 f4p6n4 vdd 0 fanout4
X4d6 f4p6n4 f4p6n5 vdd 0 fanout4

X2s1 in f2p1n0 vdd 0 unit_inv
X2z1 f2p1n0 f2p1n1 vdd 0 fanout1
X2a1 f2p1n1 f2p1n2 vdd 0 fanout1
X2b1 f2p1n2 f2p1n3 vdd 0 fanout1
X2c1 f2p1n3 f2p1n4 vdd 0 fanout2
X2d1 f2p1n4 f2p1n5 vdd 0 fanout2

X2s2 in f2p2n0 vdd 0 unit_inv
X2z2 f2p2n0 f2p2n1 vdd 0 fanout2
X2a2 f2p2n1 f2p2n2 vdd 0 fanout2
X2b2 f2p2n2 f2p2n3 vdd 0 fanout2
X2c2 f2p2n3 f2p2n4 vdd 0 fanout2
X2d2 f2p2n4 f2p2n5 vdd 0 fanout2

X2s3 in f2p3n0 vdd 0 unit_inv
X2z3 f2p3n0 f2p3n1 vdd 0 fanout3
X2a3 f2p3n1 f2p3n2 vdd 0 fanout3
X2b3 f2p3n2 f2p3n3 vdd 0 fanout3
X2c3 f2p3n3 f2p3n4 vdd 0 fanout2
X2d3 f2p3n4 f2p3n5 vdd 0 fanout2

X2s4 in f2p4n0 vdd 0 unit_inv
X2z4 f2p4n0 f2p4n1 vdd 0 fanout4
X2a4 f2p4n1 f2p4n2 vdd 0 fanout4
X2b4 f2p4n2 f2p4n3 vdd 0 fanout4
X2c4 f2p4n3 f2p4n4 vdd 0 fanout2
X2d4 f2p4n4 f2p4n5 vdd 0 fanout2

X2s5 in f2p5n0 vdd 0 unit_inv
X2z5 f2p5n0 f2p5n1 vdd 0 fanout5
X2a5 f2p5n1 f2p5n2 vdd 0 fanout5
X2b5 f2p5n2 f2p5n3 vdd 0 fanout5
X2c5 f2p5n3 f2p5n4 vdd 0 fanout2
X2d5 f2p5n4 f2p5n5 vdd 0 fanout2

X2s6 in f2p6n0 vdd 0 unit_inv
X2z6 f2p6n0 f2p6n1 vdd 0 fanout6
X2a6 f2p6n1 f2p6n2 vdd 0 fanout6
X2b6 f2p6n2 f2p6n3 vdd 0 fanout6
X2c6 f2p6n3 f2p6n4 vdd 0 fanout2
X2d6 f2p6n4 f2p6n5 vdd 0 fanout2

.tran 2p 4.4n
.meas tran own4_first1 trig v(f4p1n2) val='vdd/2' cross=1 targ v(f4p1n3) val='vdd/2' cross=1
.meas tran own4_second1 trig v(f4p1n2) val='vdd/2' cross=2 targ v(f4p1n3) val='vdd/2' cross=2
.meas tran own4_first2 trig v(f4p2n2) val='vdd/2' cross=1 targ v(f4p2n3) val='vdd/2' cross=1
.meas tran own4_second2 trig v(f4p2n2) val='vdd/2' cross=2 targ v(f4p2n3) val='vdd/2' cross=2
.meas tran own4_first3 trig v(f4p3n2) val='vdd/2' cross=1 targ v(f4p3n3) val='vdd/2' cross=1
.meas tran own4_second3 trig v(f4p3n2) val='vdd/2' cross=2 targ v(f4p3n3) val='vdd/2' cross=2
.meas tran own4_first4 trig v(f4p4n2) val='vdd/2' cross=1 targ v(f4p4n3) val='vdd/2' cross=1
.meas tran own4_second4 trig v(f4p4n2) val='vdd/2' cross=2 targ v(f4p4n3) val='vdd/2' cross=2
.meas tran own4_first5 trig v(f4p5n2) val='vdd/2' cross=1 targ v(f4p5n3) val='vdd/2' cross=1
.meas tran own4_second5 trig v(f4p5n2) val='vdd/2' cross=2 targ v(f4p5n3) val='vdd/2' cross=2
.meas tran own4_first6 trig v(f4p6n2) val='vdd/2' cross=1 targ v(f4p6n3) val='vdd/2' cross=1
.meas tran own4_second6 trig v(f4p6n2) val='vdd/2' cross=2 targ v(f4p6n3) val='vdd/2' cross=2
.meas tran own2_first1 trig v(f2p1n2) val='vdd/2' cross=1 targ v(f2p1n3) val='vdd/2' cross=1
.meas tran own2_second1 trig v(f2p1n2) val='vdd/2' cross=2 targ v(f2p1n3) val='vdd/2' cross=2
.meas tran own2_first2 trig v(f2p2n2) val='vdd/2' cross=1 targ v(f2p2n3) val='vdd/2' cross=1
.meas tran own2_second2 trig v(f2p2n2) val='vdd/2' cross=2 targ v(f2p2n3) val='vdd/2' cross=2
.meas tran own2_first3 trig v(f2p3n2) val='vdd/2' cross=1 targ v(f2p3n3) val='vdd/2' cross=1
.meas tran own2_second3 trig v(f2p3n2) val='vdd/2' cross=2 targ v(f2p3n3) val='vdd/2' cross=2
.meas tran own2_first4 trig v(f2p4n2) val='vdd/2' cross=1 targ v(f2p4n3) val='vdd/2' cross=1
.meas tran own2_second4 trig v(f2p4n2) val='vdd/2' cross=2 targ v(f2p4n3) val='vdd/2' cross=2
.meas tran own2_first5 trig v(f2p5n2) val='vdd/2' cross=1 targ v(f2p5n3) val='vdd/2' cross=1
.meas tran own2_second5 trig v(f2p5n2) val='vdd/2' cross=2 targ v(f2p5n3) val='vdd/2' cross=2
.meas tran own2_first6 trig v(f2p6n2) val='vdd/2' cross=1 targ v(f2p6n3) val='vdd/2' cross=1
.meas tran own2_second6 trig v(f2p6n2) val='vdd/2' cross=2 targ v(f2p6n3) val='vdd/2' cross=2
.end
