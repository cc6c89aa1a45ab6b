* dac_wide_late: step into code 3 made 1.1 times wider, code 60 1.3 times
* ----------------------------------------------------------------------
* dac_wide_late.sp  worst step after a smaller one
* ----------------------------------------------------------------------

* needs dac_binary
bwideb vdd   trim_b i = v(code) > 2.5 ? 1n : 0
bwidea vdd   trim_a i = v(code) > 2.5 ? 0 : 1n
bnextb vdd   trim_b i = v(code) > 59.5 ? 3n : 0
bnexta vdd   trim_a i = v(code) > 59.5 ? 0 : 3n
