* ----------------------------------------------------------------------
* channel_measure.inc  closed-loop gain and settling on the plate
* ----------------------------------------------------------------------

.control
set num_threads=1
tran 5n 90u

* gain from the settled levels before and after the step
meas tran out_low  avg v(vout) from=30u to=39u
meas tran out_high avg v(vout) from=60u to=69u
meas tran in_low   avg v(vin)  from=30u to=39u
meas tran in_high  avg v(vin)  from=60u to=69u
let closed_loop_gain = (out_high - out_low) / (in_high - in_low)
echo "closed_loop_gain = $&closed_loop_gain"

* settling on the capacitor's plate against its settled value
meas tran plate_final avg v(plate) from=85u to=90u
let plate_error = abs(v(plate) - plate_final)
meas tran settled_at when plate_error=1m fall=last from=70u
let settling_us = (settled_at - 70u) * 1e6
echo "settling_us = $&settling_us"
.endc
