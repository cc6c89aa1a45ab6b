* buffer_balance_less: sink 50 nA above the source
* ----------------------------------------------------------------------
* buffer_balance_less.sp  23.00 uA in, 23.05 uA out at out1
* ----------------------------------------------------------------------

* needs buffer_balance_bench
isource vdda  out1  23.00u
isink   out1  0     23.05u
