* swd_slicesg_4 as the slice of the slice benches
.include swd_slicesg_4.spice
.subckt slice a en z vdd vss
x0 a en z vdd vss swd_slicesg_4
.ends
