* ----------------------------------------------------------------------
* channel_measure.inc  closed-loop gain and settling on the plate
* ----------------------------------------------------------------------

.control
set num_threads=1
tran 5n 100u
wrdata channel_curve.txt v(vout) v(plate)

* gain from the settled levels before and after the step
meas tran out_low  avg v(vout) from=30u to=39u
meas tran out_high avg v(vout) from=60u to=69u
meas tran in_low   avg v(vin)  from=30u to=39u
meas tran in_high  avg v(vin)  from=60u to=69u
let closed_loop_gain = (out_high - out_low) / (in_high - in_low)
echo "closed_loop_gain = $&closed_loop_gain"

* power-up, the output's last entry into 1 mV of its level before the step
meas tran out_rest find v(vout) at=39u
let rest_error = abs(v(vout) - out_rest)
meas tran powered_at when rest_error=1m fall=last from=0 to=39u
let power_up_us = powered_at * 1e6
echo "power_up_us = $&power_up_us"

* settling on the capacitor's plate against its settled value
meas tran plate_final avg v(plate) from=85u to=90u
let plate_error = abs(v(plate) - plate_final)
meas tran late_error max plate_error from=80u to=90u
let settled_at = 0
meas tran settled_at when plate_error=1m fall=last from=70u to=90u
let settling_us = (settled_at - 70u) * 1e6
if late_error >= 1m
  echo "Error: the plate is still moving after 80 us"
else
  if settled_at < 70u
    echo "Error: the plate never left the 1 mV band after 70 us"
  else
    echo "settling_us = $&settling_us"
  end
end

* vout must stay in regulation while the switch is open
meas tran out_sampling avg v(vout) from=85u to=90u
let out_shift = abs(v(vout) - out_sampling)
meas tran shift_max max out_shift from=91u to=100u
let open_switch_shift_mv = shift_max * 1e3
echo "open_switch_shift_mv = $&open_switch_shift_mv"
.endc
