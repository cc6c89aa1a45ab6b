* channel_slow_rest: an output that comes to rest late
* ----------------------------------------------------------------------
* channel_slow_rest.sp  output that comes to rest at 45.6 us
* ----------------------------------------------------------------------

vsupply vdd  0     pwl(0 0 5u 1.8)
ibias  0     irefs pwl(0 0 15u 0 15.1u 5u)
viref  irefs 0     0

vstep  vin   0     pwl(0 0.6 50u 0.6 50.01u 0.65 100u 0.65 100.01u 0.58
+                      120u 0.58 120.01u 0.55)

* 10 mV of rise from 15.1 to 49 us
vgain  vout  0     pwl(0 0 5u 0.94 15.1u 0.94 49u 0.95 50u 0.95 50.5u 1.45
+                      100u 1.45 100.5u 0.75 120u 0.75 120.5u 0.45)

vcharge drive 0    pwl(0 0.2 70u 0.2 70.001u 1.1 100u 1.1 100.001u 1.8
+                      140u 1.8 140.001u 0.4)
rcharge drive plate 50k
csample plate 0    10p
