* buffer_balance_shared: ideal output stage with no supply ammeter
* ----------------------------------------------------------------------
* buffer_balance_shared.sp  the cell fed straight from vdd
* ----------------------------------------------------------------------

vdd     vdd   0     1.8
vhold   out1  0     0.665
vvout   vout  0     0.6
irep    vdd   0     23.03u
rload   vdd   vout  13.3333k
isource vdd   out1  23.00u
isink   out1  0     22.97u
