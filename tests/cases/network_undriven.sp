* network_undriven: divider whose top has no vsense to step
* ----------------------------------------------------------------------
* network_undriven.sp  sense held by another source
* ----------------------------------------------------------------------

vtop   sense 0     0.6
vrefs  refs  0     0.6
rref   refs  ref   10
rtop   sense fb    9k
rfoot  fb    ref   1k
