* swd_mux2aoi_1: AOI22 2:1 mux, Y = !(A0 SB + A1 S)
.SUBCKT swd_mux2aoi_1 A0 A1 S Y VDD VSS
*.PININFO A0:I A1:I S:I Y:O VDD:B VSS:B
* select inverter
MN0 SB S VSS VSS sg13_lv_nmos W=0.64u L=0.13u
MP0 SB S VDD VDD sg13_lv_pmos W=1.24u L=0.13u
* pull-down: each series pair twice, with its own inner node
MN1 N1 A0 VSS VSS sg13_lv_nmos W=0.64u L=0.13u
MN2 Y SB N1 VSS sg13_lv_nmos W=0.64u L=0.13u
MN3 N2 A0 VSS VSS sg13_lv_nmos W=0.64u L=0.13u
MN4 Y SB N2 VSS sg13_lv_nmos W=0.64u L=0.13u
MN5 N3 S VSS VSS sg13_lv_nmos W=0.64u L=0.13u
MN6 Y A1 N3 VSS sg13_lv_nmos W=0.64u L=0.13u
MN7 N4 S VSS VSS sg13_lv_nmos W=0.64u L=0.13u
MN8 Y A1 N4 VSS sg13_lv_nmos W=0.64u L=0.13u
* pull-up: A0 and SB from VDD to P1, then A1 and S from P1 to Y, two fingers each
MP1 P1 A0 VDD VDD sg13_lv_pmos W=1.24u L=0.13u
MP2 P1 A0 VDD VDD sg13_lv_pmos W=1.24u L=0.13u
MP3 P1 SB VDD VDD sg13_lv_pmos W=1.24u L=0.13u
MP4 P1 SB VDD VDD sg13_lv_pmos W=1.24u L=0.13u
MP5 Y A1 P1 VDD sg13_lv_pmos W=1.24u L=0.13u
MP6 Y A1 P1 VDD sg13_lv_pmos W=1.24u L=0.13u
MP7 Y S P1 VDD sg13_lv_pmos W=1.24u L=0.13u
MP8 Y S P1 VDD sg13_lv_pmos W=1.24u L=0.13u
.ENDS
