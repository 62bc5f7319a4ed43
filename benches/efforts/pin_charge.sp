* Charge into one input of a drawn cell over a full swing, for its input capacitance
* The cell (stage in stages.inc) drives a fanout-4 stage of its own kind, so its output swings as in
* a chain, as the unit inverter's does in benches/params/gate_charge.sp.
.include setup.inc
.include stages.inc

vdd vdd 0 {vdd}
vin a 0 pulse(0 {vdd} 100p 60p 60p 1n 2n)
X0 a y vdd 0 stage
X1 y z vdd 0 fanout

* ngspice's largest step is 4 ps. Without it the 2 ps print step is also the largest step; the
* step was raised with the fanout bench's, and the charges moved by at most a printed digit of C_in
* (doc/ci.md).
.tran 2p 2.2n 0 4p
.meas tran qrise integ i(vin) from=50p to=1.1n
.meas tran qfall integ i(vin) from=1.1n to=2.05n
.end
