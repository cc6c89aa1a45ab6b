* dac_wide_early: step into code 3 made 1.3 times wider, code 60 1.1 times
* ----------------------------------------------------------------------
* dac_wide_early.sp  worst step ahead of a smaller one
* ----------------------------------------------------------------------

* Needs dac_binary. Moving x from trim_a to trim_b at one code widens
* that step by 2x, 6 nA on the 20 nA step for 1.3 times.
bwideb vdd   trim_b i = v(code) > 2.5 ? 3n : 0
bwidea vdd   trim_a i = v(code) > 2.5 ? 0 : 3n
bnextb vdd   trim_b i = v(code) > 59.5 ? 1n : 0
bnexta vdd   trim_a i = v(code) > 59.5 ? 0 : 1n
