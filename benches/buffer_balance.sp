* buffer_balance: buffer source less sink current of amp_output alone

* supplies, the cell drawn through its own ammeter
vdd    vdd   0     {vdd}
vss    vss   0     0
vcell  vdd   vdda  0

* vbp diode as in bias_mirror, fed from the bench
xmp5   vbp   vbp   vdd   vdd   sky130_fd_pr__pfet_01v8 w=20 l=4
+      ad=5.8 as=5.8 pd=40.58 ps=40.58
ibias  vbp   0     5u

* out1 is held at the tt level of load_a (0.665 V), so the DC current in
* the hold is the buffer source's current less the sink's
vhold  out1  0     0.665
vvout  vout  0     0.6

xdut   vdda vss vbp out1 vout  amp_output

.include buffer_balance_measure.inc

.end
