* output_range_cubic: gain of 9.98 at ref, bending 1% at 0.1027 V and 1.4952 V
* ----------------------------------------------------------------------
* output_range_cubic.sp  cubic transfer, steeper bend below ref
* ----------------------------------------------------------------------

* vout = 0.6 + 9.98 x - k x^3 with x = vin - 0.6, so the gain is
* 9.98 - 3 k x^2 and falls 1% at x = -50 mV (k = 13.3067) and at
* x = +90 mV (k = 4.10700)
vin    vin   0     0.6
bout   vout  0     v = 0.6 + 9.98 * (v(vin) - 0.6)
+                      - (v(vin) < 0.6 ? 13.3067 : 4.10700)
+                      * (v(vin) - 0.6) * (v(vin) - 0.6) * (v(vin) - 0.6)
