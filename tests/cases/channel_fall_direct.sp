* channel_fall_direct: no small falling step ahead of the large one
* ----------------------------------------------------------------------
* channel_fall_direct.sp  input held 50 mV above ref until 120 us
* ----------------------------------------------------------------------

vsupply vdd  0     pwl(0 0 5u 1.8)
ibias  0     irefs pwl(0 0 15u 0 15.1u 5u)
viref  irefs 0     0

vstep  vin   0     pwl(0 0.6 50u 0.6 50.01u 0.65 120u 0.65 120.01u 0.55)
vgain  vout  0     pwl(0 0 5u 0.95 50u 0.95 50.01u 1.4475 120u 1.4475 120.01u 0.455)

vcharge drive 0    pwl(0 0.2 70u 0.2 70.001u 1.1 100u 1.1 100.001u 1.8
+                      140u 1.8 140.001u 0.4)
rcharge drive plate 50k
csample plate 0    10p
