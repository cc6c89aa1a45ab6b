* ----------------------------------------------------------------------
* buffer_node_measure.inc  lowest buffer source node during sampling
* ----------------------------------------------------------------------

* Cc carries the output's dip onto node x, which is also the n-well of
* the buffer device, so x must not fall far enough below ground to
* forward-bias that well to the substrate. Both connections of the
* sampling switch are searched.

.control
let x_rise_lowest = 1e9
let x_fall_lowest = 1e9
meas tran x_rise_lowest min v(xdut.xamp.xoutput.x) from=69u  to=90u
meas tran x_fall_lowest min v(xdut.xamp.xoutput.x) from=139u to=160u
let x_min_mv = 1000 * x_rise_lowest
if x_fall_lowest < x_rise_lowest
  let x_min_mv = 1000 * x_fall_lowest
end
if x_rise_lowest < 1e9 & x_fall_lowest < 1e9
  echo "x_min_mv = $&x_min_mv"
else
  echo "Error: no buffer node to read"
end
.endc
