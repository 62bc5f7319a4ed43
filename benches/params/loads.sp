* Parameter benches: fanout loads of the unit inverter unit_inv, which the run's unit.sp defines

* fanoutH loads its input with H unit inverters; the first drives y, the others drive nothing
.subckt fanout1 a y vdd vss
X0 a y vdd vss unit_inv
.ends

.subckt fanout2 a y vdd vss
X0 a y vdd vss unit_inv
X1 a d1 vdd vss unit_inv
.ends

.subckt fanout3 a y vdd vss
X0 a y vdd vss unit_inv
X1 a d1 vdd vss unit_inv
X2 a d2 vdd vss unit_inv
.ends

.subckt fanout4 a y vdd vss
X0 a y vdd vss unit_inv
X1 a d1 vdd vss unit_inv
X2 a d2 vdd vss unit_inv
X3 a d3 vdd vss unit_inv
.ends

.subckt fanout5 a y vdd vss
X0 a y vdd vss unit_inv
X1 a d1 vdd vss unit_inv
X2 a d2 vdd vss unit_inv
X3 a d3 vdd vss unit_inv
X4 a d4 vdd vss unit_inv
.ends

.subckt fanout6 a y vdd vss
X0 a y vdd vss unit_inv
X1 a d1 vdd vss unit_inv
X2 a d2 vdd vss unit_inv
X3 a d3 vdd vss unit_inv
X4 a d4 vdd vss unit_inv
X5 a d5 vdd vss unit_inv
.ends
