* channel_fall_still: plate already at its final value at the second connection
* ----------------------------------------------------------------------
* channel_fall_still.sp  plate that never leaves the 1 mV band from 130 us
* ----------------------------------------------------------------------

vsupply vdd  0     pwl(0 0 5u 1.8)
ibias  0     irefs pwl(0 0 15u 0 15.1u 5u)
viref  irefs 0     0

vstep  vin   0     pwl(0 0.6 50u 0.6 50.01u 0.65 100u 0.65 100.01u 0.58
+                      120u 0.58 120.01u 0.55)
vgain  vout  0     pwl(0 0 5u 0.95 50u 0.95 50.01u 1.4475 100u 1.4475 100.01u 0.751
+                      120u 0.751 120.01u 0.4525)

* no preset, so the plate holds the first sample through the second
* connection
vcharge drive 0    pwl(0 0.2 70u 0.2 70.001u 1.1)
rcharge drive plate 50k
csample plate 0    10p
