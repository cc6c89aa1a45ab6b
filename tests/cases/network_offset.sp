* network_offset: ratio of 10 with 50 mV at fb
* ----------------------------------------------------------------------
* network_offset.sp  fb offset from its share of the step
* ----------------------------------------------------------------------

* needs network_bench; a ratio read from the stepped levels alone is 5
efb    fb    mid   sense ref   0.1
voff   mid   ref   0.05
