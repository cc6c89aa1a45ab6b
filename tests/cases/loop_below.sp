* loop_below: loop gain below 0 dB at every frequency
* ----------------------------------------------------------------------
* loop_below.sp  loop that never reaches 0 dB
* ----------------------------------------------------------------------

* -6 dB with a pole at 1 kHz, inverting
alag   inj   drive lag
.model lag   s_xfer(gain=-0.5 num_coeff=[1] den_coeff=[1 1]
+                   denormalized_freq=6283.185)

rout   drive ret   1k
rload  inj   0     3k

vprobe ret   inj   dc 0 ac {1-ai}
iprobe 0     inj   dc 0 ac {ai}
