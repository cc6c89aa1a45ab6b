* noise_trim_high: an added source that only code 63 lets through
* ----------------------------------------------------------------------
* noise_trim_high.sp  noisiest at the top trim code
* ----------------------------------------------------------------------

vin    vins  0     0.6 ac 1
rsource vins vin   10meg

* 1 Meg at node extra reaches the output by 10 v(trim0), so only while
* trim0 is high (code 63 of the three)
rextra extra 0     1meg
egain  vout  sum   vin   0     10
bextra sum   0     v = 10 * v(extra) * v(trim0)

vdd    vdd   0     1
vt0    trim0 0     0
vt1    trim1 0     0
vt2    trim2 0     0
vt3    trim3 0     0
vt4    trim4 0     0
vt5    trim5 0     0
