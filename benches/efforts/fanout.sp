* Delay of one input of a drawn cell against its fanout, for its logical effort g and parasitic delay p
* stages.inc defines stage, the cell from its pin a to y, and fanout, the same with H - 1 more cells
* hung on a. One cell from the source and four fanout stages make the chain, so the measured stage
* (the second, from n1 to n2) is driven by an equal stage and loaded by one. n2 falls after the
* first input edge whether the cell inverts or not.
.include setup.inc
.include stages.inc

vdd vdd 0 {vdd}
vin in 0 pulse(0 {vdd} 200p 20p 20p 2n 4n)

Xs in n0 vdd 0 stage
Xa n0 n1 vdd 0 fanout
Xb n1 n2 vdd 0 fanout
Xc n2 n3 vdd 0 fanout
Xd n3 n4 vdd 0 fanout

* ngspice's largest step is 4 ps. Without it the 2 ps print step is also the largest step, and the
* long chains of x1 slices took five times as long for figures that move by at most a printed digit
* (doc/ci.md).
.tran 2p 4.4n 0 4p
.meas tran fall trig v(n1) val='vdd/2' cross=1 targ v(n2) val='vdd/2' cross=1
.meas tran rise trig v(n1) val='vdd/2' cross=2 targ v(n2) val='vdd/2' cross=2
.end
