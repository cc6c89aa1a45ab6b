* noise_trim_low: an added source that only code 0 lets through
* ----------------------------------------------------------------------
* noise_trim_low.sp  noisiest at the bottom trim code
* ----------------------------------------------------------------------

vin    vins  0     0.6 ac 1
rsource vins vin   10meg

* 1 Meg at node extra reaches the output by 10 (1 - v(trim5)), so only
* while trim5 is low (code 0 of the three)
rextra extra 0     1meg
egain  vout  sum   vin   0     10
bextra sum   0     v = 10 * v(extra) * (1 - v(trim5))

vdd    vdd   0     1
vt0    trim0 0     0
vt1    trim1 0     0
vt2    trim2 0     0
vt3    trim3 0     0
vt4    trim4 0     0
vt5    trim5 0     0
