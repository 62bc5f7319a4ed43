* Liberty leakage of @cell at @corner, one operating point for every input state
@models
.temp @temp
.include @netlist

xdut @ports @cell
vvdd VDD 0 @vdd
vvss VSS 0 0
@input_sources

.option reltol=1e-6 abstol=1e-15
.control
@states
.endc
.end
