* dac_reversed_bit: DAC whose bit 2 steers to trim_a while high
* ----------------------------------------------------------------------
* dac_reversed_bit.sp  crossed bit, steps of the wrong sign
* ----------------------------------------------------------------------

vdd    vdd   0     1.8

vt5    trim5 0     0
vt4    trim4 0     0
vt3    trim3 0     0
vt2    trim2 0     0
vt1    trim1 0     0
vt0    trim0 0     0

vtrim_a trim_a 0   0.72
vtrim_b trim_b 0   0.72

bb0    vdd   trim_b i = v(trim0) > 0.9 ? 10n : 0
ba0    vdd   trim_a i = v(trim0) > 0.9 ? 0 : 10n
bb1    vdd   trim_b i = v(trim1) > 0.9 ? 20n : 0
ba1    vdd   trim_a i = v(trim1) > 0.9 ? 0 : 20n
bb2    vdd   trim_b i = v(trim2) > 0.9 ? 0 : 40n
ba2    vdd   trim_a i = v(trim2) > 0.9 ? 40n : 0
bb3    vdd   trim_b i = v(trim3) > 0.9 ? 80n : 0
ba3    vdd   trim_a i = v(trim3) > 0.9 ? 0 : 80n
bb4    vdd   trim_b i = v(trim4) > 0.9 ? 160n : 0
ba4    vdd   trim_a i = v(trim4) > 0.9 ? 0 : 160n
bb5    vdd   trim_b i = v(trim5) > 0.9 ? 320n : 0
ba5    vdd   trim_a i = v(trim5) > 0.9 ? 0 : 320n
