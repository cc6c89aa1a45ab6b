* openloop_bias: PDK device at the bias mirror's tail reference
* ----------------------------------------------------------------------
* openloop_bias.sp  diode-connected PDK PMOS at xbias.xmp5
* ----------------------------------------------------------------------

* Needs the sky130 library, which the test loads ahead of this file.
.subckt tail_reference vdd
xmp5   vbp   vbp   vdd   vdd   sky130_fd_pr__pfet_01v8 w=4 l=1
ibias  vbp   0     5u
.ends tail_reference

xbias  vdd   tail_reference

.control
op
print @m.xbias.xmp5.msky130_fd_pr__pfet_01v8[vdsat]
.endc
