* pair_gm_pole: 120 uS stage with a pole at 10 kHz
* ----------------------------------------------------------------------
* pair_gm_pole.sp  transconductance read at 1 kHz
* ----------------------------------------------------------------------

* needs pair_gm_bench, real part at 1 kHz is 120 uS / 1.01
gsense 0     pole  inp   inn   1
rpole  pole  0     1
cpole  pole  0     15.915494u
gstage out1  0     pole  0     120u
