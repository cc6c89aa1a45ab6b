* noise_resistor: 10 Meg source resistor into a gain of 10
* ----------------------------------------------------------------------
* noise_resistor.sp  thermal noise of one resistor at the input
* ----------------------------------------------------------------------

vin    vins  0     0.6 ac 1
rsource vins vin   10meg

* ideal gain, no load on the resistor
egain  vout  0     vin   0     10
