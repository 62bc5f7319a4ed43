* Ring oscillators of nine unit inverters at fanout 1 and fanout 4, a second measure of stage delay
.include setup.inc
.include unit.sp
.include loads.sp

vdd vdd 0 {vdd}

X1r0 f1n0 f1n1 vdd 0 fanout1
X1r1 f1n1 f1n2 vdd 0 fanout1
X1r2 f1n2 f1n3 vdd 0 fanout1
X1r3 f1n3 f1n4 vdd 0 fanout1
X1r4 f1n4 f1n5 vdd 0 fanout1
X1r5 f1n5 f1n6 vdd 0 fanout1
X1r6 f1n6 f1n7 vdd 0 fanout1
X1r7 f1n7 f1n8 vdd 0 fanout1
X1r8 f1n8 f1n0 vdd 0 fanout1

X4r0 f4n0 f4n1 vdd 0 fanout4
X4r1 f4n1 f4n2 vdd 0 fanout4
X4r2 f4n2 f4n3 vdd 0 fanout4
X4r3 f4n3 f4n4 vdd 0 fanout4
X4r4 f4n4 f4n5 vdd 0 fanout4
X4r5 f4n5 f4n6 vdd 0 fanout4
X4r6 f4n6 f4n7 vdd 0 fanout4
X4r7 f4n7 f4n8 vdd 0 fanout4
X4r8 f4n8 f4n0 vdd 0 fanout4

.ic v(f1n0)=0 v(f4n0)=0
.tran 5p 14n
.meas tran periods1 trig v(f1n0) val='vdd/2' rise=3 targ v(f1n0) val='vdd/2' rise=8
.meas tran periods4 trig v(f4n0) val='vdd/2' rise=3 targ v(f4n0) val='vdd/2' rise=8
.end
