* Liberty disable arc of @cell: @pin turns @output off with @side, at @corner
* @output is held at @hold V, so the driver carries a large current until it turns off, and the
* load of the grid does not matter. i(vhold) is the current that the cell drives into @output.
@models
.temp @temp
.param vdd=@vdd ramp=0.1n vstart=0 vend=@vdd
.include @netlist

xdut @ports @cell
vvdd VDD 0 {vdd}
vvss VSS 0 0
vpin @pin 0 pwl(0 {vstart} @t1 {vstart} {@t1 + ramp} {vend})
@side_sources
vhold @output 0 @hold

.option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-18
.control
set wr_singlescale
set wr_vecnames
@points
.endc
.end
