* buffer_dip_late: buffer node with its deeper dip in the second window
* ----------------------------------------------------------------------
* buffer_dip_late.sp  buffer node with its deeper dip in the second window
* ----------------------------------------------------------------------

* node x three levels down, as in the channel, dipping in both sampling
* windows and deepest after each has ended
.subckt output_stage
vx     x     0     pwl(0 0.9 71u 0.9 71.5u -0.15 72u 0.9 79u 0.9 79.5u -0.1 80u 0.9
+                      94u 0.9 94.5u -0.5 95u 0.9 141u 0.9 141.5u -0.25 142u 0.9
+                      164u 0.9 164.5u -0.5 165u 0.9)
.ends output_stage

.subckt amplifier
xoutput output_stage
.ends amplifier

.subckt channel
xamp   amplifier
.ends channel

xdut   channel

.control
tran 50n 170u
.endc
