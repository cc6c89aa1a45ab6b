* bias_currents: tail and DAC unit copies of bias_mirror against iref

* supplies, and the board's 5 uA through an ammeter at the pin
vdd    vdd   0     {vdd}
vss    vss   0     0
iref   vdd   board 5u
riref  vdd   board 10meg
ciref  vdd   board 1p
viref  board iref  0

xdut   vdd vss iref vbp vbt  bias_mirror

* One tail unit on vbp and one DAC unit on vbt, each drain held through
* its ammeter at its level in the channel (the tail with the input at
* 0.6 V, the unit at load_a and out1).
vtail  tail  0     1.15
xtail  tail  vbp   vdd   vdd   sky130_fd_pr__pfet_01v8 w=20 l=4
+      ad=5.8 as=5.8 pd=40.58 ps=40.58
vunit  unit  0     0.72
xunit  unit  vbt   vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=8
+      ad=0.29 as=0.29 pd=2.58 ps=2.58

.include bias_currents_measure.inc
.end
