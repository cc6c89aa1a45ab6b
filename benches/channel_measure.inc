* ----------------------------------------------------------------------
* channel_measure.inc  closed-loop gain and settling on the plate
* ----------------------------------------------------------------------

.control
set num_threads=1
tran 5n 170u
wrdata channel_curve.txt v(vout) v(plate)

* settled levels at rest, above ref and twice below it
meas tran out_rest  avg v(vout) from=40u  to=49u
meas tran in_rest   avg v(vin)  from=40u  to=49u
meas tran out_rise  avg v(vout) from=60u  to=69u
meas tran in_rise   avg v(vin)  from=60u  to=69u
meas tran out_fall  avg v(vout) from=110u to=119u
meas tran in_fall   avg v(vin)  from=110u to=119u
meas tran out_large avg v(vout) from=130u to=139u
meas tran in_large  avg v(vin)  from=130u to=139u

* gain of each sign from rest, where the input has stepped that way
if in_rise - in_rest > 1m
  let closed_loop_gain_rise = (out_rise - out_rest) / (in_rise - in_rest)
  echo "closed_loop_gain = $&closed_loop_gain_rise"
  echo "closed_loop_gain_rise = $&closed_loop_gain_rise"
else
  echo "Error: the input did not step above its rest level at 50 us"
end

* The gain row reads the smaller falling step, whose output stays in the
* linear range. Both steps are refused if the second does not go further
* below rest than the first, to avoid reading them swapped.
if in_rest - in_fall > 1m & in_fall - in_large > 1m
  let closed_loop_gain_fall = (out_fall - out_rest) / (in_fall - in_rest)
  echo "closed_loop_gain = $&closed_loop_gain_fall"
  echo "closed_loop_gain_fall = $&closed_loop_gain_fall"
else
  echo "Error: the input did not step below its rest level at 100 us and further at 120 us"
end
if in_rest - in_large > 1m & in_fall - in_large > 1m
  let closed_loop_gain_large = (out_large - out_rest) / (in_large - in_rest)
  echo "closed_loop_gain_large = $&closed_loop_gain_large"
else
  echo "Error: the input did not step further below its rest level at 120 us"
end

* vout must stay in regulation while the switch is open
meas tran out_held_rise avg v(vout) from=85u  to=90u
meas tran out_held_fall avg v(vout) from=155u to=160u
let shift_rise = abs(v(vout) - out_held_rise)
let shift_fall = abs(v(vout) - out_held_fall)
meas tran shift_rise_max max shift_rise from=91u  to=99u
meas tran shift_fall_max max shift_fall from=161u to=170u
let open_switch_shift_mv = shift_rise_max * 1e3
if shift_fall_max > shift_rise_max
  let open_switch_shift_mv = shift_fall_max * 1e3
end
echo "open_switch_shift_mv = $&open_switch_shift_mv"

* Power-up counts from the later of the supply and the bias current, each
* up once it passes 99% of its level at rest. The output is then powered
* at its last entry into 1 mV of its level before the first step.
meas tran supply_rest find v(vdd)     at=49u
meas tran bias_rest   find i(viref)   at=49u
let supply_part = v(vdd) / supply_rest
let bias_part   = i(viref) / bias_rest
let supply_at = -1
let bias_at   = -1
meas tran supply_at when supply_part=0.99 rise=last from=0 to=49u
meas tran bias_at   when bias_part=0.99   rise=last from=0 to=49u
let sources_at = supply_at
if bias_at > supply_at
  let sources_at = bias_at
end
meas tran out_ready find v(vout) at=49u
let ready_error = abs(v(vout) - out_ready)
meas tran powered_at when ready_error=1m fall=last from=0 to=49u
let power_up_us = (powered_at - sources_at) * 1e6
if power_up_us < 0
  let power_up_us = 0
end
if supply_at < 0 | bias_at < 0
  echo "Error: the supply or the bias current never came up"
else
  echo "power_up_us = $&power_up_us"
end

* Settling on the plate against its settled value, from the moment the
* switch closes to the moment it opens. A plate still moving in the last
* 10 us, or one that never left the 1 mV band, has no settling time.
meas tran plate_rise avg v(plate) from=85u to=90u
let plate_rise_error = abs(v(plate) - plate_rise)
meas tran late_rise_error max plate_rise_error from=80u to=90u
let settled_rise_at = 0
meas tran settled_rise_at when plate_rise_error=1m fall=last from=70u to=90u
let settling_rise_us = (settled_rise_at - 70u) * 1e6

meas tran plate_fall avg v(plate) from=155u to=160u
let plate_fall_error = abs(v(plate) - plate_fall)
meas tran late_fall_error max plate_fall_error from=150u to=160u
let settled_fall_at = 0
meas tran settled_fall_at when plate_fall_error=1m fall=last from=140u to=160u
let settling_fall_us = (settled_fall_at - 140u) * 1e6

if late_rise_error >= 1m
  echo "Error: the plate is still moving after 80 us"
else
  if settled_rise_at < 70u
    echo "Error: the plate never left the 1 mV band after 70 us"
  else
    echo "settling_us = $&settling_rise_us"
    echo "settling_rise_us = $&settling_rise_us"
  end
end
if late_fall_error >= 1m
  echo "Error: the plate is still moving after 150 us"
else
  if settled_fall_at < 140u
    echo "Error: the plate never left the 1 mV band after 140 us"
  else
    echo "settling_us = $&settling_fall_us"
    echo "settling_fall_us = $&settling_fall_us"
  end
end
.endc
