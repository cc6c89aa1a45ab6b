* buffer_balance_bench: bench surroundings of an ideal output stage
* ----------------------------------------------------------------------
* buffer_balance_bench.sp  supplies and holds with known currents
* ----------------------------------------------------------------------

vdd    vdd   0     1.8
vcell  vdd   vdda  0
vhold  out1  0     0.665
vvout  vout  0     0.6

* The replica takes 23.03 uA. M7 is a resistor that carries 90 uA with
* vout at 0.6 V and nothing with vout at vdd, so a buffer current read
* with M7 still on comes out about three times too high.
irep   vdda  0     23.03u
rload  vdda  vout  13.3333k
