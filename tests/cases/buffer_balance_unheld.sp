* buffer_balance_unheld: ideal output stage whose out1 has no hold
* ----------------------------------------------------------------------
* buffer_balance_unheld.sp  out1 into a resistor, no vhold to read
* ----------------------------------------------------------------------

vdd     vdd   0     1.8
vcell   vdd   vdda  0
vvout   vout  0     0.6
irep    vdda  0     23.03u
rload   vdda  vout  13.3333k
isource vdda  out1  23.00u
isink   out1  0     22.97u
rout1   out1  0     100k
