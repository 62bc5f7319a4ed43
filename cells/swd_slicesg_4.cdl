* swd_slicesg_4: split-gate output slice x4, Z = EN ? A : z
.SUBCKT swd_slicesg_4 A EN Z VDD VSS
*.PININFO A:I EN:I Z:O VDD:B VSS:B
* enable inverter, as in x1
MN0 ENB EN VSS VSS sg13_lv_nmos W=0.60u L=0.13u
MP0 ENB EN VDD VDD sg13_lv_pmos W=1.00u L=0.13u
* PG = NAND(A, EN), four x1 gates in one; A sits next to the output in each series pair
MN1 PG A NA0 VSS sg13_lv_nmos W=0.60u L=0.13u
MN2 NA0 EN VSS VSS sg13_lv_nmos W=0.60u L=0.13u
MN3 PG A NA1 VSS sg13_lv_nmos W=0.60u L=0.13u
MN4 NA1 EN VSS VSS sg13_lv_nmos W=0.60u L=0.13u
MN5 PG A NA2 VSS sg13_lv_nmos W=0.60u L=0.13u
MN6 NA2 EN VSS VSS sg13_lv_nmos W=0.60u L=0.13u
MN7 PG A NA3 VSS sg13_lv_nmos W=0.60u L=0.13u
MN8 NA3 EN VSS VSS sg13_lv_nmos W=0.60u L=0.13u
MP1 PG A VDD VDD sg13_lv_pmos W=1.00u L=0.13u
MP2 PG EN VDD VDD sg13_lv_pmos W=1.00u L=0.13u
MP3 PG A VDD VDD sg13_lv_pmos W=1.00u L=0.13u
MP4 PG EN VDD VDD sg13_lv_pmos W=1.00u L=0.13u
MP5 PG A VDD VDD sg13_lv_pmos W=1.00u L=0.13u
MP6 PG EN VDD VDD sg13_lv_pmos W=1.00u L=0.13u
MP7 PG A VDD VDD sg13_lv_pmos W=1.00u L=0.13u
MP8 PG EN VDD VDD sg13_lv_pmos W=1.00u L=0.13u
* NG = NOR(A, ENB), four x1 gates in one; A sits next to the output in each series pair
MN9 NG A VSS VSS sg13_lv_nmos W=0.60u L=0.13u
MN10 NG ENB VSS VSS sg13_lv_nmos W=0.60u L=0.13u
MN11 NG A VSS VSS sg13_lv_nmos W=0.60u L=0.13u
MN12 NG ENB VSS VSS sg13_lv_nmos W=0.60u L=0.13u
MN13 NG A VSS VSS sg13_lv_nmos W=0.60u L=0.13u
MN14 NG ENB VSS VSS sg13_lv_nmos W=0.60u L=0.13u
MN15 NG A VSS VSS sg13_lv_nmos W=0.60u L=0.13u
MN16 NG ENB VSS VSS sg13_lv_nmos W=0.60u L=0.13u
MP9 NG A PB0 VDD sg13_lv_pmos W=1.00u L=0.13u
MP10 PB0 ENB VDD VDD sg13_lv_pmos W=1.00u L=0.13u
MP11 NG A PB1 VDD sg13_lv_pmos W=1.00u L=0.13u
MP12 PB1 ENB VDD VDD sg13_lv_pmos W=1.00u L=0.13u
MP13 NG A PB2 VDD sg13_lv_pmos W=1.00u L=0.13u
MP14 PB2 ENB VDD VDD sg13_lv_pmos W=1.00u L=0.13u
MP15 NG A PB3 VDD sg13_lv_pmos W=1.00u L=0.13u
MP16 PB3 ENB VDD VDD sg13_lv_pmos W=1.00u L=0.13u
* final stage, eight fingers a side
MN17 Z NG VSS VSS sg13_lv_nmos W=0.60u L=0.13u
MN18 Z NG VSS VSS sg13_lv_nmos W=0.60u L=0.13u
MN19 Z NG VSS VSS sg13_lv_nmos W=0.60u L=0.13u
MN20 Z NG VSS VSS sg13_lv_nmos W=0.60u L=0.13u
MN21 Z NG VSS VSS sg13_lv_nmos W=0.60u L=0.13u
MN22 Z NG VSS VSS sg13_lv_nmos W=0.60u L=0.13u
MN23 Z NG VSS VSS sg13_lv_nmos W=0.60u L=0.13u
MN24 Z NG VSS VSS sg13_lv_nmos W=0.60u L=0.13u
MP17 Z PG VDD VDD sg13_lv_pmos W=1.00u L=0.13u
MP18 Z PG VDD VDD sg13_lv_pmos W=1.00u L=0.13u
MP19 Z PG VDD VDD sg13_lv_pmos W=1.00u L=0.13u
MP20 Z PG VDD VDD sg13_lv_pmos W=1.00u L=0.13u
MP21 Z PG VDD VDD sg13_lv_pmos W=1.00u L=0.13u
MP22 Z PG VDD VDD sg13_lv_pmos W=1.00u L=0.13u
MP23 Z PG VDD VDD sg13_lv_pmos W=1.00u L=0.13u
MP24 Z PG VDD VDD sg13_lv_pmos W=1.00u L=0.13u
.ENDS
