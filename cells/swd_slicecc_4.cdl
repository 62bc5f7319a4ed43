* swd_slicecc_4: clocked-CMOS output slice x4, Z = EN ? A : z
.SUBCKT swd_slicecc_4 A EN Z VDD VSS
*.PININFO A:I EN:I Z:O VDD:B VSS:B
* input inverter, 4 fingers
MN0 AB A VSS VSS sg13_lv_nmos W=0.60u L=0.13u
MN1 AB A VSS VSS sg13_lv_nmos W=0.60u L=0.13u
MN2 AB A VSS VSS sg13_lv_nmos W=0.60u L=0.13u
MN3 AB A VSS VSS sg13_lv_nmos W=0.60u L=0.13u
MP0 AB A VDD VDD sg13_lv_pmos W=1.00u L=0.13u
MP1 AB A VDD VDD sg13_lv_pmos W=1.00u L=0.13u
MP2 AB A VDD VDD sg13_lv_pmos W=1.00u L=0.13u
MP3 AB A VDD VDD sg13_lv_pmos W=1.00u L=0.13u
* enable inverter
MN4 ENB EN VSS VSS sg13_lv_nmos W=0.60u L=0.13u
MP4 ENB EN VDD VDD sg13_lv_pmos W=1.00u L=0.13u
* final stage, pull-down stacks: data NMOS at VSS, EN-gated NMOS at Z
MN5 NS0 AB VSS VSS sg13_lv_nmos W=0.60u L=0.13u
MN6 Z EN NS0 VSS sg13_lv_nmos W=0.60u L=0.13u
MN7 NS1 AB VSS VSS sg13_lv_nmos W=0.60u L=0.13u
MN8 Z EN NS1 VSS sg13_lv_nmos W=0.60u L=0.13u
MN9 NS2 AB VSS VSS sg13_lv_nmos W=0.60u L=0.13u
MN10 Z EN NS2 VSS sg13_lv_nmos W=0.60u L=0.13u
MN11 NS3 AB VSS VSS sg13_lv_nmos W=0.60u L=0.13u
MN12 Z EN NS3 VSS sg13_lv_nmos W=0.60u L=0.13u
MN13 NS4 AB VSS VSS sg13_lv_nmos W=0.60u L=0.13u
MN14 Z EN NS4 VSS sg13_lv_nmos W=0.60u L=0.13u
MN15 NS5 AB VSS VSS sg13_lv_nmos W=0.60u L=0.13u
MN16 Z EN NS5 VSS sg13_lv_nmos W=0.60u L=0.13u
MN17 NS6 AB VSS VSS sg13_lv_nmos W=0.60u L=0.13u
MN18 Z EN NS6 VSS sg13_lv_nmos W=0.60u L=0.13u
MN19 NS7 AB VSS VSS sg13_lv_nmos W=0.60u L=0.13u
MN20 Z EN NS7 VSS sg13_lv_nmos W=0.60u L=0.13u
MN21 NS8 AB VSS VSS sg13_lv_nmos W=0.60u L=0.13u
MN22 Z EN NS8 VSS sg13_lv_nmos W=0.60u L=0.13u
MN23 NS9 AB VSS VSS sg13_lv_nmos W=0.60u L=0.13u
MN24 Z EN NS9 VSS sg13_lv_nmos W=0.60u L=0.13u
MN25 NS10 AB VSS VSS sg13_lv_nmos W=0.60u L=0.13u
MN26 Z EN NS10 VSS sg13_lv_nmos W=0.60u L=0.13u
MN27 NS11 AB VSS VSS sg13_lv_nmos W=0.60u L=0.13u
MN28 Z EN NS11 VSS sg13_lv_nmos W=0.60u L=0.13u
MN29 NS12 AB VSS VSS sg13_lv_nmos W=0.60u L=0.13u
MN30 Z EN NS12 VSS sg13_lv_nmos W=0.60u L=0.13u
MN31 NS13 AB VSS VSS sg13_lv_nmos W=0.60u L=0.13u
MN32 Z EN NS13 VSS sg13_lv_nmos W=0.60u L=0.13u
MN33 NS14 AB VSS VSS sg13_lv_nmos W=0.60u L=0.13u
MN34 Z EN NS14 VSS sg13_lv_nmos W=0.60u L=0.13u
MN35 NS15 AB VSS VSS sg13_lv_nmos W=0.60u L=0.13u
MN36 Z EN NS15 VSS sg13_lv_nmos W=0.60u L=0.13u
* final stage, pull-up stacks: data PMOS at VDD, ENB-gated PMOS at Z
MP5 PS0 AB VDD VDD sg13_lv_pmos W=1.00u L=0.13u
MP6 Z ENB PS0 VDD sg13_lv_pmos W=1.00u L=0.13u
MP7 PS1 AB VDD VDD sg13_lv_pmos W=1.00u L=0.13u
MP8 Z ENB PS1 VDD sg13_lv_pmos W=1.00u L=0.13u
MP9 PS2 AB VDD VDD sg13_lv_pmos W=1.00u L=0.13u
MP10 Z ENB PS2 VDD sg13_lv_pmos W=1.00u L=0.13u
MP11 PS3 AB VDD VDD sg13_lv_pmos W=1.00u L=0.13u
MP12 Z ENB PS3 VDD sg13_lv_pmos W=1.00u L=0.13u
MP13 PS4 AB VDD VDD sg13_lv_pmos W=1.00u L=0.13u
MP14 Z ENB PS4 VDD sg13_lv_pmos W=1.00u L=0.13u
MP15 PS5 AB VDD VDD sg13_lv_pmos W=1.00u L=0.13u
MP16 Z ENB PS5 VDD sg13_lv_pmos W=1.00u L=0.13u
MP17 PS6 AB VDD VDD sg13_lv_pmos W=1.00u L=0.13u
MP18 Z ENB PS6 VDD sg13_lv_pmos W=1.00u L=0.13u
MP19 PS7 AB VDD VDD sg13_lv_pmos W=1.00u L=0.13u
MP20 Z ENB PS7 VDD sg13_lv_pmos W=1.00u L=0.13u
MP21 PS8 AB VDD VDD sg13_lv_pmos W=1.00u L=0.13u
MP22 Z ENB PS8 VDD sg13_lv_pmos W=1.00u L=0.13u
MP23 PS9 AB VDD VDD sg13_lv_pmos W=1.00u L=0.13u
MP24 Z ENB PS9 VDD sg13_lv_pmos W=1.00u L=0.13u
MP25 PS10 AB VDD VDD sg13_lv_pmos W=1.00u L=0.13u
MP26 Z ENB PS10 VDD sg13_lv_pmos W=1.00u L=0.13u
MP27 PS11 AB VDD VDD sg13_lv_pmos W=1.00u L=0.13u
MP28 Z ENB PS11 VDD sg13_lv_pmos W=1.00u L=0.13u
MP29 PS12 AB VDD VDD sg13_lv_pmos W=1.00u L=0.13u
MP30 Z ENB PS12 VDD sg13_lv_pmos W=1.00u L=0.13u
MP31 PS13 AB VDD VDD sg13_lv_pmos W=1.00u L=0.13u
MP32 Z ENB PS13 VDD sg13_lv_pmos W=1.00u L=0.13u
MP33 PS14 AB VDD VDD sg13_lv_pmos W=1.00u L=0.13u
MP34 Z ENB PS14 VDD sg13_lv_pmos W=1.00u L=0.13u
MP35 PS15 AB VDD VDD sg13_lv_pmos W=1.00u L=0.13u
MP36 Z ENB PS15 VDD sg13_lv_pmos W=1.00u L=0.13u
.ENDS
