* channel_rc: gains of 9.95, 9.92 and 9.9 and an RC charge of the plate
* ----------------------------------------------------------------------
* channel_rc.sp  output steps of both signs and RC plate charges
* ----------------------------------------------------------------------

vsupply vdd  0     pwl(0 0 5u 1.8)
ibias  0     irefs pwl(0 0 15u 0 15.1u 5u)
viref  irefs 0     0

* 50 mV above ref at 50 us, 20 mV below it at 100 us, 50 mV below at 120 us
vstep  vin   0     pwl(0 0.6 50u 0.6 50.01u 0.65 100u 0.65 100.01u 0.58
+                      120u 0.58 120.01u 0.55)

* The output comes to rest after the bias arrives, overshoots after each
* step, drifts by 2 mV across each level window, dips or kicks when the
* plate connects and moves by 1.5 mV and 0.6 mV once the switch has
* opened, so a wrong window shows.
vgain  vout  0     pwl(0 0 5u 0.9 15.1u 0.9 20u 0.95 50u 0.95
+                      50.5u 1.6 55u 1.4465 60u 1.4465 69u 1.4485 70u 1.4485
+                      70.05u 1.3 72u 1.4485 92u 1.4485 93u 1.45 96u 1.4485
+                      100u 1.4485 100.5u 0.6 105u 0.7506 110u 0.7506 119u 0.7526
+                      120u 0.7526 120.5u 0.3 125u 0.454 130u 0.454 139u 0.456
+                      140u 0.456 140.05u 0.6 142u 0.456 162u 0.456 163u 0.4554
+                      166u 0.456)

* Plate at 0.2 V, charged to 1.1 V from 70 us, preset to 1.8 V from
* 100 us and discharged to 0.4 V from 140 us, with tau = 0.5 us.
vcharge drive 0    pwl(0 0.2 70u 0.2 70.001u 1.1 100u 1.1 100.001u 1.8
+                      140u 1.8 140.001u 0.4)
rcharge drive plate 50k
csample plate 0    10p
