* Study off-state leakage bench: every slice disabled, Z held at 0 and at vdd, or floating
.include setup.inc
.include bench.inc
.option reltol=1e-6 abstol=1e-15
.include run.inc
.end
