* channel_hold: plate settled, then disturbed after the switch opens
* ----------------------------------------------------------------------
* channel_hold.sp  disturbance of the held plate
* ----------------------------------------------------------------------

* 50 mV input step at 40 us
vstep  vin   0     pwl(0 0.6 40u 0.6 40.01u 0.65)
vgain  vout  0     pwl(0 0 5u 0.95 40u 0.95 40.5u 1.4475)

* Charged to 1.1 V from 70 us with tau = 0.5 us. A 3 mV disturbance from
* 90 us to 92 us, after the switch has opened, must not count as settling.
vcharge drive 0    pwl(0 0.2 70u 0.2 70.001u 1.1 90u 1.1 90.001u 1.103
+                      92u 1.103 92.001u 1.1)
rcharge drive plate 50k
csample plate 0    10p
