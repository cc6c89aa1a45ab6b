* pair_gm_bench: bench surroundings of an ideal input stage
* ----------------------------------------------------------------------
* pair_gm_bench.sp  drive, hold and bias with known values
* ----------------------------------------------------------------------

vdd    vdd   0     1.8

* 20 uA through the ammeter, half of it through load_a at 0.7 V
vtail  vdd   vdda  0
itail  vdda  0     10u
iload  vdda  load_a 10u
rload  load_a 0    70k

* The 180k between the gates takes 0.9 of the 1 V drive, so a gm read
* against the drive instead of the gates comes out 10% low.
vref   ref   0     0.6
vinp   inps  ref   0     ac 0.5
vinn   inns  ref   0     ac 0.5 180
rinp   inps  inp   10k
rinn   inns  inn   10k
rgate  inp   inn   180k

* 30 nA of DC imbalance into the hold
vhold  out1  0     0.705
ibias  0     out1  30n
