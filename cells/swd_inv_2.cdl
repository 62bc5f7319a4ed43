* swd_inv_2: inverter of 2 unit fingers in parallel, one device line per finger
.SUBCKT swd_inv_2 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos W=0.64u L=0.13u
MN1 Y A VSS VSS sg13_lv_nmos W=0.64u L=0.13u
MP0 Y A VDD VDD sg13_lv_pmos W=1.24u L=0.13u
MP1 Y A VDD VDD sg13_lv_pmos W=1.24u L=0.13u
.ENDS
