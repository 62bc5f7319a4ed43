* Study off-state capacitance bench: every slice disabled, Z ramped over the swing by a source whose
* charge over the swing gives the capacitance
.include setup.inc
.include bench.inc
.option reltol=1e-5 abstol=1e-14 chgtol=1e-18
.include run.inc
.end
