* swd_slicesg_1x2: two abutted swd_slicesg_1 on shared A and Z
.SUBCKT swd_slicesg_1x2 A EN0 EN1 Z VDD VSS
*.PININFO A:I EN0:I EN1:I Z:O VDD:B VSS:B
X0 A EN0 Z VDD VSS swd_slicesg_1
X1 A EN1 Z VDD VSS swd_slicesg_1
.ENDS
