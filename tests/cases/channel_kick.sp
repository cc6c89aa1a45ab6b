* channel_kick: gain of -9.95 and a charge kick on the plate
* ----------------------------------------------------------------------
* channel_kick.sp  falling output and a kick after the charge
* ----------------------------------------------------------------------

* 50 mV input step at 40 us
vstep  vin   0     pwl(0 0.6 40u 0.6 40.01u 0.65)

* The output falls by 0.4975 V, drifts by 2 mV across the lower window
* and sags by 0.8 mV once the switch has opened.
vgain  vout  0     pwl(0 0 5u 1.4465 30u 1.4465 39u 1.4485 40u 1.4485
+                      40.5u 0.8 45u 0.95 70u 0.95 70.05u 0.8 72u 0.95
+                      92u 0.95 93u 0.9492 96u 0.95)

* plate at 0.2 V, charged to 1.1 V from 70 us with tau = 0.5 us
vcharge drive 0    pwl(0 0.2 70u 0.2 70.001u 1.1)
rcharge drive plate 50k
csample plate 0    10p

* 100 fC at 74 us lifts the plate by 10 mV after it has first settled,
* so the settling time is taken from the last entry into the band
ikick  0     plate pwl(0 0 74u 0 74.001u 50u 74.002u 50u 74.003u 0)
