* pair_gm_unheld: ideal stage whose out1 has no holding source
* ----------------------------------------------------------------------
* pair_gm_unheld.sp  out1 into a resistor, no vhold to read
* ----------------------------------------------------------------------

vdd    vdd   0     1.8
vtail  vdd   vdda  0
itail  vdda  0     10u
iload  vdda  load_a 10u
rload  load_a 0    70k

vref   ref   0     0.6
vinp   inps  ref   0     ac 0.5
vinn   inns  ref   0     ac 0.5 180
rinp   inps  inp   10k
rinn   inns  inn   10k

gstage out1  0     inp   inn   120u
rout1  out1  0     100k
