* Charge into the unit inverter's input over a full swing, for the gate capacitance per um
* The inverter drives four unit inverters, so its output swings as in a chain.
.include setup.inc
.include unit.sp
.include loads.sp

vdd vdd 0 {vdd}
vin a 0 pulse(0 {vdd} 100p 60p 60p 1n 2n)
X0 a y vdd 0 unit_inv
X1 y z vdd 0 fanout4

.tran 2p 2.2n
.meas tran qrise integ i(vin) from=50p to=1.1n
.meas tran qfall integ i(vin) from=1.1n to=2.05n
.end
