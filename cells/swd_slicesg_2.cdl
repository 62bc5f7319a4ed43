* swd_slicesg_2: split-gate output slice x2, Z = EN ? A : z
.SUBCKT swd_slicesg_2 A EN Z VDD VSS
*.PININFO A:I EN:I Z:O VDD:B VSS:B
* enable inverter, as in x1
MN0 ENB EN VSS VSS sg13_lv_nmos W=0.60u L=0.13u
MP0 ENB EN VDD VDD sg13_lv_pmos W=1.00u L=0.13u
* PG = NAND(A, EN), two x1 gates in one; A sits next to the output in each series pair
MN1 PG A NA0 VSS sg13_lv_nmos W=0.60u L=0.13u
MN2 NA0 EN VSS VSS sg13_lv_nmos W=0.60u L=0.13u
MN3 PG A NA1 VSS sg13_lv_nmos W=0.60u L=0.13u
MN4 NA1 EN VSS VSS sg13_lv_nmos W=0.60u L=0.13u
MP1 PG A VDD VDD sg13_lv_pmos W=1.00u L=0.13u
MP2 PG EN VDD VDD sg13_lv_pmos W=1.00u L=0.13u
MP3 PG A VDD VDD sg13_lv_pmos W=1.00u L=0.13u
MP4 PG EN VDD VDD sg13_lv_pmos W=1.00u L=0.13u
* NG = NOR(A, ENB), two x1 gates in one; A sits next to the output in each series pair
MN5 NG A VSS VSS sg13_lv_nmos W=0.60u L=0.13u
MN6 NG ENB VSS VSS sg13_lv_nmos W=0.60u L=0.13u
MN7 NG A VSS VSS sg13_lv_nmos W=0.60u L=0.13u
MN8 NG ENB VSS VSS sg13_lv_nmos W=0.60u L=0.13u
MP5 NG A PB0 VDD sg13_lv_pmos W=1.00u L=0.13u
MP6 PB0 ENB VDD VDD sg13_lv_pmos W=1.00u L=0.13u
MP7 NG A PB1 VDD sg13_lv_pmos W=1.00u L=0.13u
MP8 PB1 ENB VDD VDD sg13_lv_pmos W=1.00u L=0.13u
* final stage, four fingers a side
MN9 Z NG VSS VSS sg13_lv_nmos W=0.60u L=0.13u
MN10 Z NG VSS VSS sg13_lv_nmos W=0.60u L=0.13u
MN11 Z NG VSS VSS sg13_lv_nmos W=0.60u L=0.13u
MN12 Z NG VSS VSS sg13_lv_nmos W=0.60u L=0.13u
MP9 Z PG VDD VDD sg13_lv_pmos W=1.00u L=0.13u
MP10 Z PG VDD VDD sg13_lv_pmos W=1.00u L=0.13u
MP11 Z PG VDD VDD sg13_lv_pmos W=1.00u L=0.13u
MP12 Z PG VDD VDD sg13_lv_pmos W=1.00u L=0.13u
.ENDS
