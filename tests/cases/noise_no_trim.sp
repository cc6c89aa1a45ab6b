* noise_no_trim: a deck without the trim sources that the measure sets
* ----------------------------------------------------------------------
* noise_no_trim.sp  source resistor and gain, no vt0 to vt5
* ----------------------------------------------------------------------

vin    vins  0     0.6 ac 1
rsource vins vin   10meg
egain  vout  0     vin   0     10

vdd    vdd   0     1
