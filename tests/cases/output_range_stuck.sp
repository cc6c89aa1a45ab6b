* output_range_stuck: output held at the upper rail
* ----------------------------------------------------------------------
* output_range_stuck.sp  vout that never crosses ref
* ----------------------------------------------------------------------

vin    vin   0     0.6
bout   vout  0     v = 1.79 + 0.001 * v(vin)
