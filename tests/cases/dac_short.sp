* dac_short: step into code 40 cut to 0.6, code 10 widened to 1.2
* ----------------------------------------------------------------------
* dac_short.sp  negative DNL larger than the positive one
* ----------------------------------------------------------------------

* Needs dac_binary. The short step has the larger |DNL|, so a signed
* maximum would pick code 10 instead.
bwideb vdd   trim_b i = v(code) > 9.5 ? 2n : 0
bwidea vdd   trim_a i = v(code) > 9.5 ? 0 : 2n
bcutb  vdd   trim_b i = v(code) > 39.5 ? 0 : 4n
bcuta  vdd   trim_a i = v(code) > 39.5 ? 4n : 0
