* swd_drv_tg_inv1x3_sg4x1: written by swidri.driver from cells/drivers.yaml and the cells' schematics
.SUBCKT swd_drv_tg_inv1x3_sg4x1 A0 A1 S EN0 Z VDD VSS
*.PININFO A0:I A1:I S:I EN0:I Z:O VDD:B VSS:B
X0 VDD VSS swd_sliceend
X1 tap_a tap_z VDD VSS swd_slicetap
X2 A0 A1 S mux_out VDD VSS swd_mux2tg_1
X3 mux_out data VDD VSS swd_inv_1
X4 mux_out data VDD VSS swd_inv_1
X5 mux_out data VDD VSS swd_inv_1
X6 data EN0 Z VDD VSS swd_slicesg_4
X7 data Z VDD VSS swd_slicetap
X8 VDD VSS swd_sliceend
.ENDS
