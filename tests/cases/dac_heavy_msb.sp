* dac_heavy_msb: MSB weight 5 nA heavy, as from unit mismatch
* ----------------------------------------------------------------------
* dac_heavy_msb.sp  wide step at the major carry
* ----------------------------------------------------------------------

* needs dac_binary, step from 31 to 32 widened by 10 nA
bheavyb vdd  trim_b i = v(trim5) > 0.9 ? 5n : 0
bheavya vdd  trim_a i = v(trim5) > 0.9 ? 0 : 5n
