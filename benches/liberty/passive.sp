* Liberty passive input energy of @cell: @pin with @side, at @corner
* The edge switches no output. Each run lasts 2 us after the ramp, so that the supply current returns
* to leakage; ngspice picks its own steps, and the tighter reltol keeps the charge within about 1 % of
* a run on a fixed fine step (doc/characterisation.md). i(vvdd) is written for each run and integrated in Python.
@models
.temp @temp
.param vdd=@vdd ramp=0.1n vstart=0 vend=@vdd
.include @netlist

xdut @ports @cell
vvdd VDD 0 {vdd}
vvss VSS 0 0
vpin @pin 0 pwl(0 {vstart} @t1 {vstart} {@t1 + ramp} {vend})
@side_sources
@loads

.option method=gear reltol=3e-5 abstol=1e-13 chgtol=1e-18
.control
set wr_singlescale
set wr_vecnames
@points
.endc
.end
