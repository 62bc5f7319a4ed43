* Liberty arc of @cell: @pin to @output with @side, at @corner
@models
.temp @temp
.param vdd=@vdd ramp=0.1n load=1f vstart=0 vend=@vdd
.include @netlist

xdut @ports @cell
vvdd VDD 0 {vdd}
vvss VSS 0 0
vpin @pin 0 pwl(0 {vstart} @t1 {vstart} {@t1 + ramp} {vend})
@side_sources
cload @output 0 {load}
@initial

.option method=gear reltol=3e-4 abstol=1e-13 chgtol=1e-18
.control
@points
.endc
.end
