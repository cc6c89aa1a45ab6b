* openloop_bias: PDK replica of one tail unit on the tail node
* ----------------------------------------------------------------------
* openloop_bias.sp  tail unit replica with its drain on xamp.xinput.tail
* ----------------------------------------------------------------------

* Needs the sky130 library, which the test loads ahead of this file.
vbp    vbp   0     0.95

erepg0 repg0 0     vbp   0     1
erepd0 repd0 0     xamp.xinput.tail 0 1
xrep0  repd0 repg0 vdd   vdd   sky130_fd_pr__pfet_01v8 w=20 l=4
+      ad=5.8 as=5.8 pd=40.58 ps=40.58

.control
op
print @m.xrep0.msky130_fd_pr__pfet_01v8[vdsat]
.endc
