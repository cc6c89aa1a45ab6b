* buffer_balance_free_vout: ideal output stage whose vout has no hold
* ----------------------------------------------------------------------
* buffer_balance_free_vout.sp  vout set by a divider, no vvout to alter
* ----------------------------------------------------------------------

vdd     vdd   0     1.8
vcell   vdd   vdda  0
vhold   out1  0     0.665
irep    vdda  0     23.03u
rload   vdda  vout  13.3333k
rdown   vout  0     6.6667k
isource vdda  out1  23.00u
isink   out1  0     22.97u
