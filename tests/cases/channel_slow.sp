* channel_slow: plate charged with tau = 10 us at the first connection
* ----------------------------------------------------------------------
* channel_slow.sp  plate still charging when the first connection ends
* ----------------------------------------------------------------------

vsupply vdd  0     pwl(0 0 5u 1.8)
ibias  0     irefs pwl(0 0 15u 0 15.1u 5u)
viref  irefs 0     0

vstep  vin   0     pwl(0 0.6 50u 0.6 50.01u 0.65 100u 0.65 100.01u 0.58
+                      120u 0.58 120.01u 0.55)
vgain  vout  0     pwl(0 0 5u 0.95 50u 0.95 50.01u 1.4475 100u 1.4475 100.01u 0.751
+                      120u 0.751 120.01u 0.4525)

* tau = 10 us through rslow, then 0.5 us from 100 us when sfast adds
* its path, so only the first connection is unsettled
vcharge drive 0    pwl(0 0.2 70u 0.2 70.001u 1.1 100u 1.1 100.001u 1.8
+                      140u 1.8 140.001u 0.4)
rslow  drive plate 1meg
sfast  drive plate fast 0 quick
vfast  fast  0     pwl(0 0 100u 0 100.001u 1)
.model quick sw vt=0.5 vh=0 ron=52.6316k roff=1e15
csample plate 0    10p
