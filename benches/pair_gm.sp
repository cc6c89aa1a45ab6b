* pair_gm: first-stage transconductance and tail current of amp_input alone

* supplies, the stage drawn through its own ammeter
vdd    vdd   0     {vdd}
vss    vss   0     0
vtail  vdd   vdda  0

* vbp diode as in bias_mirror, fed from the bench
xmp5   vbp   vbp   vdd   vdd   sky130_fd_pr__pfet_01v8 w=20 l=4
+      ad=5.8 as=5.8 pd=40.58 ps=40.58
ibias  vbp   0     5u

* differential drive about the reference, through the source impedance
vref   ref   0     {vref}
vinp   inps  ref   0     ac 0.5
vinn   inns  ref   0     ac 0.5 180
rinp   inps  inp   10k
rinn   inns  inn   10k

* out1 is held at the tt level of load_a (0.665 V), so the AC current in
* the hold is the short-circuit output current of the stage
vhold  out1  0     0.665

xdut   vdda vss vbp inp inn out1 load_a load_a out1 load_a  amp_input

.include pair_gm_measure.inc

.end
