* One sizing case built of extracted cells, against the engine's delay as built
* stages.inc holds the path from in to out with its load cload. A swd_inv_1 from the source drives
* in, so the first stage sees the edge of a real cell. in falls first and rises 3 ns later.
.include setup.inc
.include stages.inc

vdd vdd 0 {vdd}
vin src 0 pulse(0 {vdd} 200p 20p 20p 3n 6n)
cl out 0 {cload}

* ngspice's largest step is 4 ps. Without it the 2 ps print step is also the largest step; with it
* the 20 cases took about half the CPU, and their delays moved by at most 0.2 ps (doc/ci.md).
.tran 2p 6.6n 0 4p
.meas tran after_fall trig v(in) val='vdd/2' fall=1 targ v(out) val='vdd/2' cross=1
.meas tran after_rise trig v(in) val='vdd/2' rise=1 targ v(out) val='vdd/2' cross=2
.end
