* swd_slicetap: tap slice, ties only, with A and Z carried through
.SUBCKT swd_slicetap A Z VDD VSS
*.PININFO A:B Z:B VDD:B VSS:B
.ENDS
