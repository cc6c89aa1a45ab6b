* network_bench: bench surroundings of an ideal divider
* ----------------------------------------------------------------------
* network_bench.sp  sense source and reference through 10 ohm
* ----------------------------------------------------------------------

* A ratio read against the reference source instead of the ref pin
* comes out 0.9% low.
vsense sense 0     0.6
vrefs  refs  0     0.6
rref   refs  ref   10
