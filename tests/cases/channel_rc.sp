* channel_rc: gain of 9.95 and an RC charge of the plate
* ----------------------------------------------------------------------
* channel_rc.sp  rising output and RC plate charge
* ----------------------------------------------------------------------

* 50 mV input step at 40 us
vstep  vin   0     pwl(0 0.6 40u 0.6 40.01u 0.65)

* The output overshoots after the step, drifts by 2 mV across the upper
* window, dips when the plate connects and moves up by 1.5 mV once the
* switch has opened, so a wrong window shows.
vgain  vout  0     pwl(0 0 5u 0.95 40u 0.95 40.5u 1.6 45u 1.4465
+                      60u 1.4465 69u 1.4485 70u 1.4485 70.05u 1.3 72u 1.4485
+                      92u 1.4485 93u 1.45 96u 1.4485)

* plate at 0.2 V, charged to 1.1 V from 70 us with tau = 0.5 us
vcharge drive 0    pwl(0 0.2 70u 0.2 70.001u 1.1)
rcharge drive plate 50k
csample plate 0    10p
