* ----------------------------------------------------------------------
* buffer_node_measure.inc  lowest buffer source node during sampling
* ----------------------------------------------------------------------

* Cc carries the output's dip onto node x, which is also the n-well of
* the buffer device, so x must not fall far enough below ground to
* forward-bias that well to the substrate.

.control
let x_min_mv = 1e9
meas tran x_lowest min v(xdut.xamp.xoutput.x) from=69u to=90u
let x_min_mv = 1000 * x_lowest
if x_min_mv < 1e9
  echo "x_min_mv = $&x_min_mv"
else
  echo "Error: no buffer node to read"
end
.endc
