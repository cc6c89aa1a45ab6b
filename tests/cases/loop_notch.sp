* loop_notch: loop whose notch crossing has the least margin
* ----------------------------------------------------------------------
* loop_notch.sp  notch crossings below the main crossover
* ----------------------------------------------------------------------

* 100 dB with a pole at 10 Hz, inverting
alag   inj   n1    lag
.model lag   s_xfer(gain=-1e5 num_coeff=[1] den_coeff=[1 1]
+                   denormalized_freq=62.83185)

* The notch at 200 kHz (zero Q 10, double pole) takes the gain below
* 0 dB and back, so the loop crosses three times.
anotch n1    n2    notch
.model notch s_xfer(num_coeff=[1 0.1 1] den_coeff=[1 2 1]
+                   denormalized_freq=1.256637e6)

* second pole at 20 MHz
apole  n2    drive pole
.model pole  s_xfer(num_coeff=[1] den_coeff=[1 1]
+                   denormalized_freq=1.256637e8)

* output resistance and input load, a divider of 0.75
rout   drive ret   1k
rload  inj   0     3k

vprobe ret   inj   dc 0 ac {1-ai}
iprobe 0     inj   dc 0 ac {ai}
