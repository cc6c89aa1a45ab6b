* ----------------------------------------------------------------------
* output_range_measure.inc  linear output range from a DC sweep
* ----------------------------------------------------------------------

.control
set num_threads=1

* Under signoff's HSPICE compatibility every point of a DC sweep starts
* with gmin stepping, about 0.1 s a point on this channel, so the step
* is 0.5 mV and the sweep ends a little past each rail.
dc vin 0.53 0.75 0.5m
let gain = deriv(v(vout))
wrdata output_range_curve.txt v(vout) gain

* incremental gain where vout crosses ref
let gain_ref = 0
meas dc in_at_ref when v(vout)=0.6
meas dc gain_ref  find gain when v(vout)=0.6
if gain_ref <= 0
  echo "Error: vout does not cross ref with a rising gain"
else
  echo "gain_at_ref = $&gain_ref"

  * The range ends where the gain first leaves 1% of its value at ref on
  * either side, so a flat stretch beyond a bend does not count.
  let deviation = abs(gain / gain_ref - 1)
  let in_low  = -1
  let in_high = -1
  meas dc in_low  when deviation=0.01 cross=last to=$&in_at_ref
  meas dc in_high when deviation=0.01 cross=1 from=$&in_at_ref
  if in_low < 0
    echo "Error: the gain stays within 1% down to the end of the sweep"
  else
    meas dc out_low find v(vout) at=$&in_low
    echo "output_low_v = $&out_low"
  end
  if in_high < 0
    echo "Error: the gain stays within 1% up to the end of the sweep"
  else
    meas dc out_high find v(vout) at=$&in_high
    echo "output_high_v = $&out_high"
  end
end
.endc
