* swd_mux2tg_1: transmission-gate 2:1 mux, Y = !(S ? A1 : A0)
.SUBCKT swd_mux2tg_1 A0 A1 S Y VDD VSS
*.PININFO A0:I A1:I S:I Y:O VDD:B VSS:B
* select inverter
MN0 SB S VSS VSS sg13_lv_nmos W=0.64u L=0.13u
MP0 SB S VDD VDD sg13_lv_pmos W=1.24u L=0.13u
* A0 passes while S is low, A1 while S is high
MN1 X SB A0 VSS sg13_lv_nmos W=0.64u L=0.13u
MP1 X S A0 VDD sg13_lv_pmos W=1.24u L=0.13u
MN2 X S A1 VSS sg13_lv_nmos W=0.64u L=0.13u
MP2 X SB A1 VDD sg13_lv_pmos W=1.24u L=0.13u
* output inverter
MN3 Y X VSS VSS sg13_lv_nmos W=0.64u L=0.13u
MP3 Y X VDD VDD sg13_lv_pmos W=1.24u L=0.13u
.ENDS
