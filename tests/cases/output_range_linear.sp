* output_range_linear: gain of 10 over the whole sweep
* ----------------------------------------------------------------------
* output_range_linear.sp  transfer with no end to its linear range
* ----------------------------------------------------------------------

vin    vin   0     0.6
bout   vout  0     v = 0.6 + 10 * (v(vin) - 0.6)
