* swd_slicecc_1: clocked-CMOS output slice, Z = EN ? A : z
.SUBCKT swd_slicecc_1 A EN Z VDD VSS
*.PININFO A:I EN:I Z:O VDD:B VSS:B
* input inverter
MN0 AB A VSS VSS sg13_lv_nmos W=0.60u L=0.13u
MP0 AB A VDD VDD sg13_lv_pmos W=1.00u L=0.13u
* enable inverter
MN1 ENB EN VSS VSS sg13_lv_nmos W=0.60u L=0.13u
MP1 ENB EN VDD VDD sg13_lv_pmos W=1.00u L=0.13u
* final stage, pull-down stacks: data NMOS at VSS, EN-gated NMOS at Z
MN2 NS0 AB VSS VSS sg13_lv_nmos W=0.60u L=0.13u
MN3 Z EN NS0 VSS sg13_lv_nmos W=0.60u L=0.13u
MN4 NS1 AB VSS VSS sg13_lv_nmos W=0.60u L=0.13u
MN5 Z EN NS1 VSS sg13_lv_nmos W=0.60u L=0.13u
MN6 NS2 AB VSS VSS sg13_lv_nmos W=0.60u L=0.13u
MN7 Z EN NS2 VSS sg13_lv_nmos W=0.60u L=0.13u
MN8 NS3 AB VSS VSS sg13_lv_nmos W=0.60u L=0.13u
MN9 Z EN NS3 VSS sg13_lv_nmos W=0.60u L=0.13u
* final stage, pull-up stacks: data PMOS at VDD, ENB-gated PMOS at Z
MP2 PS0 AB VDD VDD sg13_lv_pmos W=1.00u L=0.13u
MP3 Z ENB PS0 VDD sg13_lv_pmos W=1.00u L=0.13u
MP4 PS1 AB VDD VDD sg13_lv_pmos W=1.00u L=0.13u
MP5 Z ENB PS1 VDD sg13_lv_pmos W=1.00u L=0.13u
MP6 PS2 AB VDD VDD sg13_lv_pmos W=1.00u L=0.13u
MP7 Z ENB PS2 VDD sg13_lv_pmos W=1.00u L=0.13u
MP8 PS3 AB VDD VDD sg13_lv_pmos W=1.00u L=0.13u
MP9 Z ENB PS3 VDD sg13_lv_pmos W=1.00u L=0.13u
.ENDS
