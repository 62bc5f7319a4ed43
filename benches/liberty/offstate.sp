* Liberty off-state capacitance of @cell: @output driven over a full swing with @side, at @corner
* The charge into the disabled output is minus the integral of i(vout) over the run.
@models
.temp @temp
.param vdd=@vdd ramp=0.1n vstart=0 vend=@vdd
.include @netlist

xdut @ports @cell
vvdd VDD 0 {vdd}
vvss VSS 0 0
vout @output 0 pwl(0 {vstart} @t1 {vstart} {@t1 + ramp} {vend})
@side_sources

.option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-18
.control
@points
.endc
.end
