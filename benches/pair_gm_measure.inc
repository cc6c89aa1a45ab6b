* ----------------------------------------------------------------------
* pair_gm_measure.inc  first-stage transconductance and bias
* ----------------------------------------------------------------------

.control
set num_threads=1
op
set operating = $curplot

let tail_ua = -1e9
let tail_ua = 1e6 * i(vtail)
if tail_ua > -1e9
  echo "tail_ua = $&tail_ua"
else
  echo "Error: no vtail ammeter to read the tail current from"
end

let load_a_v = -1e9
let load_a_v = v(load_a)
if load_a_v > -1e9
  echo "load_a_v = $&load_a_v"
else
  echo "Error: no load_a node"
end

* DC current into the out1 hold, near zero when the hold matches load_a
let out1_dc_na = -1e9
let out1_dc_na = 1e9 * i(vhold)
if out1_dc_na > -1e9
  echo "out1_dc_na = $&out1_dc_na"
else
  echo "Error: out1 is not held by vhold"
end

ac lin 1 1k 1k
let gm1_us = -1e9
let gm1_us = -1e6 * real(i(vhold) / (v(inp) - v(inn)))
if gm1_us > -1e9
  echo "gm1_us = $&gm1_us"
  let tail_ua = {$operating}.tail_ua
  if tail_ua > 0
    let gm_over_id = 2 * gm1_us / tail_ua
    echo "gm_over_id = $&gm_over_id"
  end
else
  echo "Error: no short-circuit current at out1 or no input pair nodes"
end
.endc
