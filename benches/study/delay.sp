* Study delay bench: one driver behind the bench inverters into cload, eight measured edges
* setup.inc holds the models, temperature and vdd, bench.inc the circuit and its sources, and run.inc
* the transient of eleven settling windows with its measures, all written by swidri.study.
.include setup.inc
.include bench.inc
.include run.inc
.end
