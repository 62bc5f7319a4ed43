* Parameter benches: the unit inverter as sg13_lv devices sized like swd_inv_1, with the kit's
* pre_layout=1 estimates of fringe and overlap capacitance (the device default)

.subckt unit_inv a y vdd vss
XN y a vss vss sg13_lv_nmos w={wn} l={l}
XP y a vdd vdd sg13_lv_pmos w={wp} l={l}
.ends
