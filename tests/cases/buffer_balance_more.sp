* buffer_balance_more: source 30 nA above the sink
* ----------------------------------------------------------------------
* buffer_balance_more.sp  23.00 uA in, 22.97 uA out at out1
* ----------------------------------------------------------------------

* needs buffer_balance_bench
isource vdda  out1  23.00u
isink   out1  0     22.97u
