* channel_hold: plate settled, then disturbed after each connection
* ----------------------------------------------------------------------
* channel_hold.sp  disturbances of the held plate
* ----------------------------------------------------------------------

vsupply vdd  0     pwl(0 0 5u 1.8)
ibias  0     irefs pwl(0 0 15u 0 15.1u 5u)
viref  irefs 0     0

vstep  vin   0     pwl(0 0.6 50u 0.6 50.01u 0.65 100u 0.65 100.01u 0.58
+                      120u 0.58 120.01u 0.55)
vgain  vout  0     pwl(0 0 5u 0.95 50u 0.95 50.01u 1.4475 100u 1.4475 100.01u 0.751
+                      120u 0.751 120.01u 0.4525)

* Charged to 1.1 V from 70 us and to 0.4 V from 140 us with tau = 0.5 us.
* A 3 mV disturbance for 2 us after each connection must not count as
* settling.
vcharge drive 0    pwl(0 0.2 70u 0.2 70.001u 1.1 90u 1.1 90.001u 1.103
+                      92u 1.103 92.001u 1.1 100u 1.1 100.001u 1.8
+                      140u 1.8 140.001u 0.4 160u 0.4 160.001u 0.397
+                      162u 0.397 162.001u 0.4)
rcharge drive plate 50k
csample plate 0    10p
