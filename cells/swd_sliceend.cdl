* swd_sliceend: end cap of a slice stack, no devices
.SUBCKT swd_sliceend VDD VSS
*.PININFO VDD:B VSS:B
.ENDS
