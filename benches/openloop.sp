* openloop: open-loop gain, UGB, CMRR and tail headroom of the amplifier

.include ../spice/preamp_amp.spice

* the board's 5 uA; a run may set another with --at ibias=...
.param ibias=5u

* supplies and board
vdd    vdd   0     {vdd}
vss    vss   0     0
vref   vrefs 0     {vref}
rref   vrefs ref   10
iref   vdd   iref  {ibias}
riref  vdd   iref  10meg
ciref  vdd   iref  1p

* input straight from the source, so the UGB is the amplifier's own
vin    vin   0     {vref} ac 1

* trim at midscale (code 32)
vt5    trim5 0     {vdd}
vt4    trim4 0     0
vt3    trim3 0     0
vt2    trim2 0     0
vt1    trim1 0     0
vt0    trim0 0     0

xbias    vdd vss iref vbp vbt  bias_mirror
xamp     vdd vss vbp vbt vin inn vout trim0 trim1 trim2 trim3 trim4 trim5
+        preamp_amp
xnetwork vout fb ref vss  feedback_network
cload    vout  0   10p

* Replicas of one tail unit and of the two pair devices on their own
* terminal voltages give their saturation voltages, since the extracted
* cells have other device names. They must keep the devices' sizes.
erepg0 repg0 0     vbp   0     1
erepd0 repd0 0     xamp.xinput.tail 0 1
xrep0  repd0 repg0 vdd   vdd   sky130_fd_pr__pfet_01v8 w=20 l=4
+      ad=5.8 as=5.8 pd=40.58 ps=40.58
ereps  reps  0     xamp.xinput.tail 0 1
erepg1 repg1 0     vin   0     1
erepd1 repd1 0     xamp.out1 0 1
erepg2 repg2 0     inn   0     1
erepd2 repd2 0     xamp.load_a 0 1
xrep1  repd1 repg1 reps  reps  sky130_fd_pr__pfet_01v8_lvt w=200 l=4 nf=20
+      ad=29 as=31.9 pd=205.8 ps=226.4
xrep2  repd2 repg2 reps  reps  sky130_fd_pr__pfet_01v8_lvt w=200 l=4 nf=20
+      ad=29 as=31.9 pd=205.8 ps=226.4

* The loop is closed at DC through 1 GH and held open above a few uHz by
* 1 F. vcm drives the foot of the 1 F, so a second run with it at ac 1
* gives the common-mode gain.
lloop  fb    inn   1g
closed inn   acg   1
vcm    acg   0     0 ac 0

.include openloop_measure.inc

.end
