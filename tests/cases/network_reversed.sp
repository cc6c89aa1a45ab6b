* network_reversed: fb falls as sense rises
* ----------------------------------------------------------------------
* network_reversed.sp  ratio of -10
* ----------------------------------------------------------------------

* needs network_bench
efb    fb    ref   ref   sense 0.1
