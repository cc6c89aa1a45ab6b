* noise_split_resistors: resistors of known noise inside and outside amp_input
* ----------------------------------------------------------------------
* noise_split_resistors.sp  2 Meg under xdut.xamp.xinput, 12 Meg outside
* ----------------------------------------------------------------------

vin    vins  0     0.6 ac 1
rsource vins vin   10meg

xdut   vin vout  channel

* each resistor holds its own node, and the output sums every node by 10
.subckt channel vin vout
xamp   inner deep sibling  amp
eout   vout  a     vin     0  10
einner a     b     inner   0  10
edeep  b     c     deep    0  10
esib   c     0     sibling 0  10
.ends channel

* xinputs shares the prefix of xinput but is outside it
.subckt amp inner deep sibling
xinput  inner deep  input
xinputs sibling     spare
.ends amp

.subckt input inner deep
rinner inner 0     1meg
xcore  deep        core
.ends input

.subckt core deep
rdeep  deep  0     1meg
.ends core

.subckt spare sibling
rsibling sibling 0 2meg
.ends spare

vdd    vdd   0     1
vt0    trim0 0     0
vt1    trim1 0     0
vt2    trim2 0     0
vt3    trim3 0     0
vt4    trim4 0     0
vt5    trim5 0     0
