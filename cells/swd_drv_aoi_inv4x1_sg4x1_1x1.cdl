* swd_drv_aoi_inv4x1_sg4x1_1x1: written by swidri.driver from cells/drivers.yaml and the cells' schematics
.SUBCKT swd_drv_aoi_inv4x1_sg4x1_1x1 A0 A1 S EN0 EN1 Z VDD VSS
*.PININFO A0:I A1:I S:I EN0:I EN1:I Z:O VDD:B VSS:B
X0 VDD VSS swd_sliceend
X1 tap_a tap_z VDD VSS swd_slicetap
X2 A0 A1 S mux_out VDD VSS swd_mux2aoi_1
X3 mux_out data VDD VSS swd_inv_4
X4 data EN0 Z VDD VSS swd_slicesg_4
X5 data EN1 Z VDD VSS swd_slicesg_1
X6 data Z VDD VSS swd_slicetap
X7 VDD VSS swd_sliceend
.ENDS
