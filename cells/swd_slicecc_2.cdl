* swd_slicecc_2: clocked-CMOS output slice x2, Z = EN ? A : z
.SUBCKT swd_slicecc_2 A EN Z VDD VSS
*.PININFO A:I EN:I Z:O VDD:B VSS:B
* input inverter, 2 fingers
MN0 AB A VSS VSS sg13_lv_nmos W=0.60u L=0.13u
MN1 AB A VSS VSS sg13_lv_nmos W=0.60u L=0.13u
MP0 AB A VDD VDD sg13_lv_pmos W=1.00u L=0.13u
MP1 AB A VDD VDD sg13_lv_pmos W=1.00u L=0.13u
* enable inverter
MN2 ENB EN VSS VSS sg13_lv_nmos W=0.60u L=0.13u
MP2 ENB EN VDD VDD sg13_lv_pmos W=1.00u L=0.13u
* final stage, pull-down stacks: data NMOS at VSS, EN-gated NMOS at Z
MN3 NS0 AB VSS VSS sg13_lv_nmos W=0.60u L=0.13u
MN4 Z EN NS0 VSS sg13_lv_nmos W=0.60u L=0.13u
MN5 NS1 AB VSS VSS sg13_lv_nmos W=0.60u L=0.13u
MN6 Z EN NS1 VSS sg13_lv_nmos W=0.60u L=0.13u
MN7 NS2 AB VSS VSS sg13_lv_nmos W=0.60u L=0.13u
MN8 Z EN NS2 VSS sg13_lv_nmos W=0.60u L=0.13u
MN9 NS3 AB VSS VSS sg13_lv_nmos W=0.60u L=0.13u
MN10 Z EN NS3 VSS sg13_lv_nmos W=0.60u L=0.13u
MN11 NS4 AB VSS VSS sg13_lv_nmos W=0.60u L=0.13u
MN12 Z EN NS4 VSS sg13_lv_nmos W=0.60u L=0.13u
MN13 NS5 AB VSS VSS sg13_lv_nmos W=0.60u L=0.13u
MN14 Z EN NS5 VSS sg13_lv_nmos W=0.60u L=0.13u
MN15 NS6 AB VSS VSS sg13_lv_nmos W=0.60u L=0.13u
MN16 Z EN NS6 VSS sg13_lv_nmos W=0.60u L=0.13u
MN17 NS7 AB VSS VSS sg13_lv_nmos W=0.60u L=0.13u
MN18 Z EN NS7 VSS sg13_lv_nmos W=0.60u L=0.13u
* final stage, pull-up stacks: data PMOS at VDD, ENB-gated PMOS at Z
MP3 PS0 AB VDD VDD sg13_lv_pmos W=1.00u L=0.13u
MP4 Z ENB PS0 VDD sg13_lv_pmos W=1.00u L=0.13u
MP5 PS1 AB VDD VDD sg13_lv_pmos W=1.00u L=0.13u
MP6 Z ENB PS1 VDD sg13_lv_pmos W=1.00u L=0.13u
MP7 PS2 AB VDD VDD sg13_lv_pmos W=1.00u L=0.13u
MP8 Z ENB PS2 VDD sg13_lv_pmos W=1.00u L=0.13u
MP9 PS3 AB VDD VDD sg13_lv_pmos W=1.00u L=0.13u
MP10 Z ENB PS3 VDD sg13_lv_pmos W=1.00u L=0.13u
MP11 PS4 AB VDD VDD sg13_lv_pmos W=1.00u L=0.13u
MP12 Z ENB PS4 VDD sg13_lv_pmos W=1.00u L=0.13u
MP13 PS5 AB VDD VDD sg13_lv_pmos W=1.00u L=0.13u
MP14 Z ENB PS5 VDD sg13_lv_pmos W=1.00u L=0.13u
MP15 PS6 AB VDD VDD sg13_lv_pmos W=1.00u L=0.13u
MP16 Z ENB PS6 VDD sg13_lv_pmos W=1.00u L=0.13u
MP17 PS7 AB VDD VDD sg13_lv_pmos W=1.00u L=0.13u
MP18 Z ENB PS7 VDD sg13_lv_pmos W=1.00u L=0.13u
.ENDS
