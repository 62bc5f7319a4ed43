* Liberty disable arc of @cell: @pin turns @output off with @side, at @corner
* Each slew runs twice, with alterparam choosing the path that is closed. The held run ties @output
* to @hold V through rhold, so the driver carries a large current into vhold until it turns off.
* The hand-over run pulls @output toward @rail V through rpull, as the next driver of a bus would.
@models
.temp @temp
.param vdd=@vdd ramp=0.1n vstart=0 vend=@vdd rhold=1e-3 rpull=1e12
.include @netlist

xdut @ports @cell
vvdd VDD 0 {vdd}
vvss VSS 0 0
vpin @pin 0 pwl(0 {vstart} @t1 {vstart} {@t1 + ramp} {vend})
@side_sources
rhold @output held {rhold}
vhold held 0 @hold
rpull @output pulled {rpull}
vpull pulled 0 @rail

.option method=gear reltol=1e-4 abstol=1e-13 chgtol=1e-18
.control
set wr_singlescale
set wr_vecnames
@points
.endc
.end
