* ----------------------------------------------------------------------
* follower.inc  amplifier as a unity-gain follower, loop opened
* ----------------------------------------------------------------------

* The deck drives vin and includes preamp_amp.

* supplies and board
vdd    vdd   0     {vdd}
vss    vss   0     0
vref   vrefs 0     {vref}
rref   vrefs ref   10
iref   vdd   iref  5u
riref  vdd   iref  10meg
ciref  vdd   iref  1p

* trim at midscale (code 32)
vt5    trim5 0     {vdd}
vt4    trim4 0     0
vt3    trim3 0     0
vt2    trim2 0     0
vt1    trim1 0     0
vt0    trim0 0     0

xbias    vdd vss iref vbp vbt  bias_mirror
xamp     vdd vss vbp vbt vin inj ret trim0 trim1 trim2 trim3 trim4 trim5
+        preamp_amp

* the output always drives the feedback network and the 10 pF
xnetwork ret fb ref vss  feedback_network
cload    ret   0     10p

* loop opened at the output, vout to inn
vprobe ret   inj   dc 0 ac {1-ai}
iprobe 0     inj   dc 0 ac {ai}

.include loop_margin.inc
