* Parameter benches: the unit inverter (sized like swd_inv_1) and its fanout loads

.subckt unit_inv a y vdd vss
XN y a vss vss sg13_lv_nmos w={wn} l={l}
XP y a vdd vdd sg13_lv_pmos w={wp} l={l}
.ends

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
