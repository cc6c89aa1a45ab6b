* loop_bump: loop whose last crossing has the least margin
* ----------------------------------------------------------------------
* loop_bump.sp  gain bump above the first crossover
* ----------------------------------------------------------------------

* 120 dB with a pole at 0.1 Hz, inverting
alag   inj   n1    lag
.model lag   s_xfer(gain=-1e6 num_coeff=[1] den_coeff=[1 1]
+                   denormalized_freq=0.6283185)

* Double zero at 200 kHz and double pole at 2 MHz. The gain rises back
* through 0 dB, so the loop crosses three times.
abump  n1    n2    bump
.model bump  s_xfer(num_coeff=[1 2 1] den_coeff=[0.01 0.2 1]
+                   denormalized_freq=1.256637e6)

* third pole at 3 MHz
apole  n2    drive pole
.model pole  s_xfer(num_coeff=[1] den_coeff=[1 1]
+                   denormalized_freq=1.884956e7)

* output resistance and input load, a divider of 0.75
rout   drive ret   1k
rload  inj   0     3k

vprobe ret   inj   dc 0 ac {1-ai}
iprobe 0     inj   dc 0 ac {ai}
