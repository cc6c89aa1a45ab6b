* chopped_loop: pair headroom and unity-gain phase margin in a held chopper phase

.include ../spice/preamp_channel_chopped.spice

* the held phase, 1 or 2, set by the row
.param chop_phase = 1

* supplies and board
vdd    vdd   0     {vdd}
vss    vss   0     0
vref   vrefs 0     {vref}
rref   vrefs ref   10
iref   vdd   iref  5u
riref  vdd   iref  10meg
ciref  vdd   iref  1p
vin    vin   0     {vref}

* trim at midscale (code 32)
vt5    trim5 0     {vdd}
vt4    trim4 0     0
vt3    trim3 0     0
vt2    trim2 0     0
vt1    trim1 0     0
vt0    trim0 0     0

* Phase 1 is held by chop_en low, phase 2 by chopping on with chop high.
vchopen chop_en 0  {(chop_phase - 1) * vdd}
vchop   chop    0  {(chop_phase - 1) * vdd}

xbias    vdd vss iref vbp vbt  bias_mirror
xdriver  vdd vss chop chop_en ph1 ph2 ph1_mbb ph2_mbb  chop_driver
xamp     vdd vss vbp vbt vin inj ret trim0 trim1 trim2 trim3 trim4 trim5
+        ph1 ph2 ph1_mbb ph2_mbb  preamp_amp_chopped

* the output always drives the feedback network and the 10 pF
xnetwork ret fb ref vss  feedback_network
cload    ret   0     10p

* loop opened at the output, vout to the feedback side of the gate chopper
vprobe ret   inj   dc 0 ac {1-ai}
iprobe 0     inj   dc 0 ac {ai}

* Replicas of the two pair devices on their own terminal voltages give
* their saturation voltages, since the extracted cells have other device
* names. Their drains are the pair's own, ahead of the drain chopper.
ereps  reps  0     xamp.xinput.tail 0 1
erepg1 repg1 0     xamp.inp   0 1
erepd1 repd1 0     xamp.dp1   0 1
erepg2 repg2 0     xamp.inn   0 1
erepd2 repd2 0     xamp.dp2   0 1
xrep1  repd1 repg1 reps  reps  sky130_fd_pr__pfet_01v8_lvt w=200 l=4 nf=20
+      ad=29 as=31.9 pd=205.8 ps=226.4
xrep2  repd2 repg2 reps  reps  sky130_fd_pr__pfet_01v8_lvt w=200 l=4 nf=20
+      ad=29 as=31.9 pd=205.8 ps=226.4

.include chopped_headroom_measure.inc
.include loop_margin.inc

.end
