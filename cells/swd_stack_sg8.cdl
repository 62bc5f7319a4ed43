* swd_stack_sg8: end cap, tap, eight split-gate x1 slices, tap and end cap on shared A and Z
.SUBCKT swd_stack_sg8 A EN0 EN1 EN2 EN3 EN4 EN5 EN6 EN7 Z VDD VSS
*.PININFO A:I EN0:I EN1:I EN2:I EN3:I EN4:I EN5:I EN6:I EN7:I Z:O VDD:B VSS:B
X0 VDD VSS swd_sliceend
X1 A Z VDD VSS swd_slicetap
X2 A EN0 Z VDD VSS swd_slicesg_1
X3 A EN1 Z VDD VSS swd_slicesg_1
X4 A EN2 Z VDD VSS swd_slicesg_1
X5 A EN3 Z VDD VSS swd_slicesg_1
X6 A EN4 Z VDD VSS swd_slicesg_1
X7 A EN5 Z VDD VSS swd_slicesg_1
X8 A EN6 Z VDD VSS swd_slicesg_1
X9 A EN7 Z VDD VSS swd_slicesg_1
X10 A Z VDD VSS swd_slicetap
X11 VDD VSS swd_sliceend
.ENDS
