* swd_inv_8: inverter of 8 unit fingers in parallel, one device line per finger
.SUBCKT swd_inv_8 A Y VDD VSS
*.PININFO A:I Y:O VDD:B VSS:B
MN0 Y A VSS VSS sg13_lv_nmos W=0.64u L=0.13u
MN1 Y A VSS VSS sg13_lv_nmos W=0.64u L=0.13u
MN2 Y A VSS VSS sg13_lv_nmos W=0.64u L=0.13u
MN3 Y A VSS VSS sg13_lv_nmos W=0.64u L=0.13u
MN4 Y A VSS VSS sg13_lv_nmos W=0.64u L=0.13u
MN5 Y A VSS VSS sg13_lv_nmos W=0.64u L=0.13u
MN6 Y A VSS VSS sg13_lv_nmos W=0.64u L=0.13u
MN7 Y A VSS VSS sg13_lv_nmos W=0.64u L=0.13u
MP0 Y A VDD VDD sg13_lv_pmos W=1.24u L=0.13u
MP1 Y A VDD VDD sg13_lv_pmos W=1.24u L=0.13u
MP2 Y A VDD VDD sg13_lv_pmos W=1.24u L=0.13u
MP3 Y A VDD VDD sg13_lv_pmos W=1.24u L=0.13u
MP4 Y A VDD VDD sg13_lv_pmos W=1.24u L=0.13u
MP5 Y A VDD VDD sg13_lv_pmos W=1.24u L=0.13u
MP6 Y A VDD VDD sg13_lv_pmos W=1.24u L=0.13u
MP7 Y A VDD VDD sg13_lv_pmos W=1.24u L=0.13u
.ENDS
