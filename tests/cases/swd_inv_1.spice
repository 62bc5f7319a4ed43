* swd_inv_1 as a plain schematic, for characteriser tests that never reach ngspice's results
.subckt swd_inv_1 A Y VDD VSS
XN Y A VSS VSS sg13_lv_nmos w=0.64u l=0.13u
XP Y A VDD VDD sg13_lv_pmos w=1.24u l=0.13u
.ends swd_inv_1
