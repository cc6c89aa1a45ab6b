* channel_kick: gains of -9.95, -9.92 and -9.9 and a charge kick on the plate
* ----------------------------------------------------------------------
* channel_kick.sp  inverted output, bias before supply, kick after charge
* ----------------------------------------------------------------------

* the bias current arrives ahead of the supply, which is up at 19.9 us
vsupply vdd  0     pwl(0 0 10u 0 20u 1.8)
ibias  0     irefs pwl(0 0 2u 0 2.1u 5u)
viref  irefs 0     0

vstep  vin   0     pwl(0 0.6 50u 0.6 50.01u 0.65 100u 0.65 100.01u 0.58
+                      120u 0.58 120.01u 0.55)

* The output falls by 0.4975 V on the rising input and rises by 0.1984 V
* and 0.495 V on the falling ones. It drifts by 2 mV across the rest
* window, sags by 0.8 mV once the first connection ends and by 1.2 mV
* after the second.
vgain  vout  0     pwl(0 0 20u 1.4465 40u 1.4465 49u 1.4485 50u 1.4485
+                      50.5u 0.8 55u 0.95 70u 0.95 70.05u 0.8 72u 0.95
+                      92u 0.95 93u 0.9492 96u 0.95
+                      100u 0.95 100.5u 1.8 105u 1.6459 120u 1.6459
+                      120.5u 2.1 125u 1.9425 140u 1.9425
+                      140.05u 1.8 142u 1.9425 162u 1.9425 163u 1.9413 166u 1.9425)

* plate at 0.2 V, charged to 1.1 V from 70 us, preset to 1.8 V from
* 100 us and discharged to 1.4 V from 140 us, with tau = 0.5 us
vcharge drive 0    pwl(0 0.2 70u 0.2 70.001u 1.1 100u 1.1 100.001u 1.8
+                      140u 1.8 140.001u 1.4)
rcharge drive plate 50k
csample plate 0    10p

* 100 fC at 74 us lifts the plate by 10 mV after it has first settled,
* so the settling time is taken from the last entry into the band
ikick  0     plate pwl(0 0 74u 0 74.001u 50u 74.002u 50u 74.003u 0)
