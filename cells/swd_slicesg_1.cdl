* swd_slicesg_1: split-gate output slice, Z = EN ? A : z
.SUBCKT swd_slicesg_1 A EN Z VDD VSS
*.PININFO A:I EN:I Z:O VDD:B VSS:B
* enable inverter
MN0 ENB EN VSS VSS sg13_lv_nmos W=0.60u L=0.13u
MP0 ENB EN VDD VDD sg13_lv_pmos W=1.00u L=0.13u
* PG = NAND(A, EN), which drives the final PMOS; A sits next to the output
MN1 PG A NA VSS sg13_lv_nmos W=0.60u L=0.13u
MN2 NA EN VSS VSS sg13_lv_nmos W=0.60u L=0.13u
MP1 PG A VDD VDD sg13_lv_pmos W=1.00u L=0.13u
MP2 PG EN VDD VDD sg13_lv_pmos W=1.00u L=0.13u
* NG = NOR(A, ENB), which drives the final NMOS; A sits next to the output
MN3 NG A VSS VSS sg13_lv_nmos W=0.60u L=0.13u
MN4 NG ENB VSS VSS sg13_lv_nmos W=0.60u L=0.13u
MP3 NG A PB VDD sg13_lv_pmos W=1.00u L=0.13u
MP4 PB ENB VDD VDD sg13_lv_pmos W=1.00u L=0.13u
* final stage, two fingers a side on one Z drain
MN5 Z NG VSS VSS sg13_lv_nmos W=0.60u L=0.13u
MN6 Z NG VSS VSS sg13_lv_nmos W=0.60u L=0.13u
MP5 Z PG VDD VDD sg13_lv_pmos W=1.00u L=0.13u
MP6 Z PG VDD VDD sg13_lv_pmos W=1.00u L=0.13u
.ENDS
