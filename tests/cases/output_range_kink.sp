* output_range_kink: gain of 10 with 5% flats beyond 0.2 V and 1.5 V
* ----------------------------------------------------------------------
* output_range_kink.sp  piecewise transfer that recovers past each bend
* ----------------------------------------------------------------------

* The gain is 10 from 0.2 to 1.5 V, 9.5 for 5 mV of input beyond each
* end, 10 again for another 10 or 15 mV, then 2, so only the bends
* nearest ref end the range.
vin    vin   0     0.6
bout   vout  0     v = pwl(v(vin), 0.53,0.0225, 0.545,0.0525, 0.555,0.1525,
+                      0.56,0.2, 0.69,1.5, 0.695,1.5475, 0.71,1.6975, 0.75,1.7775)
