* Study PRBS7 bench: the driver behind the bench inverters into cload, the half-rate streams of the
* pattern on A0 and A1 and S at the bit rate. run.inc writes Z and both supply currents for the judge.
.include setup.inc
.include bench.inc
.include run.inc
.end
