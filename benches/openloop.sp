* openloop: open-loop gain, UGB, CMRR and tail headroom of the amplifier

.include ../spice/preamp_amp.spice

* supplies and board
vdd    vdd   0     {vdd}
vss    vss   0     0
vref   vrefs 0     {vref}
rref   vrefs ref   10
iref   vdd   iref  5u
riref  vdd   iref  10meg
ciref  vdd   iref  1p

* input through the source impedance
vin    vins  0     {vref} ac 1
rin    vins  vin   10k

* trim at midscale (code 32)
vt5    trim5 0     {vdd}
vt4    trim4 0     0
vt3    trim3 0     0
vt2    trim2 0     0
vt1    trim1 0     0
vt0    trim0 0     0

xbias    vdd vss iref vbp vbn vbt  bias_mirror
xamp     vdd vss vbp vbn vbt vin inn vout trim0 trim1 trim2 trim3 trim4 trim5
+        preamp_amp
xnetwork vout fb ref vss  feedback_network
cload    vout  0   10p

* The loop is closed at DC through 1 GH and held open above a few uHz by
* 1 F. vcm drives the foot of the 1 F, so a second run with it at ac 1
* gives the common-mode gain.
lloop  fb    inn   1g
closed inn   acg   1
vcm    acg   0     0 ac 0

.include openloop_measure.inc

.end
