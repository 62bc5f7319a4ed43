* swd_slicesg_mix: end cap, tap, split-gate slices x1, x2 and x4, tap and end cap on shared A and Z
.SUBCKT swd_slicesg_mix A EN0 EN1 EN2 Z VDD VSS
*.PININFO A:I EN0:I EN1:I EN2:I Z:O VDD:B VSS:B
X0 VDD VSS swd_sliceend
X1 A Z VDD VSS swd_slicetap
X2 A EN0 Z VDD VSS swd_slicesg_1
X3 A EN1 Z VDD VSS swd_slicesg_2
X4 A EN2 Z VDD VSS swd_slicesg_4
X5 A Z VDD VSS swd_slicetap
X6 VDD VSS swd_sliceend
.ENDS
