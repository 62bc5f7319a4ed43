* swd_inv_1: unit inverter, the characterisation reference
.SUBCKT swd_inv_1 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos W=0.64u L=0.13u
MP0 Y A VDD VDD sg13_lv_pmos W=1.24u L=0.13u
.ENDS
