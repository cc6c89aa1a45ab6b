* noise_resistor: 10 Meg source resistor into a gain of 10
* ----------------------------------------------------------------------
* noise_resistor.sp  thermal noise of one resistor at the input
* ----------------------------------------------------------------------

vin    vins  0     0.6 ac 1
rsource vins vin   10meg

* ideal gain, no load on the resistor
egain  vout  0     vin   0     10

* supply and trim sources that the measure sets, unused here
vdd    vdd   0     1
vt0    trim0 0     0
vt1    trim1 0     0
vt2    trim2 0     0
vt3    trim3 0     0
vt4    trim4 0     0
vt5    trim5 0     0
