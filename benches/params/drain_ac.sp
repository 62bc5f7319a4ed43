* Small-signal capacitance of the same output node at 13 drain voltages, a second measure of C_p
.include setup.inc

.subckt drain d vdd vss
XN d vss vss vss sg13_lv_nmos w={wn} l={l}
XP d vdd vdd vdd sg13_lv_pmos w={wp} l={l}
.ends

vdd vdd 0 {vdd}
vd0 d0 0 dc {vdd*0/12} ac 1
X0 d0 vdd 0 drain
vd1 d1 0 dc {vdd*1/12} ac 1
X1 d1 vdd 0 drain
vd2 d2 0 dc {vdd*2/12} ac 1
X2 d2 vdd 0 drain
vd3 d3 0 dc {vdd*3/12} ac 1
X3 d3 vdd 0 drain
vd4 d4 0 dc {vdd*4/12} ac 1
X4 d4 vdd 0 drain
vd5 d5 0 dc {vdd*5/12} ac 1
X5 d5 vdd 0 drain
vd6 d6 0 dc {vdd*6/12} ac 1
X6 d6 vdd 0 drain
vd7 d7 0 dc {vdd*7/12} ac 1
X7 d7 vdd 0 drain
vd8 d8 0 dc {vdd*8/12} ac 1
X8 d8 vdd 0 drain
vd9 d9 0 dc {vdd*9/12} ac 1
X9 d9 vdd 0 drain
vd10 d10 0 dc {vdd*10/12} ac 1
X10 d10 vdd 0 drain
vd11 d11 0 dc {vdd*11/12} ac 1
X11 d11 vdd 0 drain
vd12 d12 0 dc {vdd*12/12} ac 1
X12 d12 vdd 0 drain

.control
ac lin 1 1meg 1meg
let cap0 = -imag(i(vd0))/(2*pi*1e6)
let cap1 = -imag(i(vd1))/(2*pi*1e6)
let cap2 = -imag(i(vd2))/(2*pi*1e6)
let cap3 = -imag(i(vd3))/(2*pi*1e6)
let cap4 = -imag(i(vd4))/(2*pi*1e6)
let cap5 = -imag(i(vd5))/(2*pi*1e6)
let cap6 = -imag(i(vd6))/(2*pi*1e6)
let cap7 = -imag(i(vd7))/(2*pi*1e6)
let cap8 = -imag(i(vd8))/(2*pi*1e6)
let cap9 = -imag(i(vd9))/(2*pi*1e6)
let cap10 = -imag(i(vd10))/(2*pi*1e6)
let cap11 = -imag(i(vd11))/(2*pi*1e6)
let cap12 = -imag(i(vd12))/(2*pi*1e6)
print cap0 cap1 cap2 cap3 cap4 cap5 cap6 cap7 cap8 cap9 cap10 cap11 cap12
.endc
.end
