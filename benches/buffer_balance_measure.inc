* ----------------------------------------------------------------------
* buffer_balance_measure.inc  buffer source less sink current
* ----------------------------------------------------------------------

* The buffer current is read as half the cell's supply current with vout
* held at vdd, where M7 has no VDS and the supply feeds only the buffer
* source and its replica. Neither depends on vout, since Cc blocks DC.

.control
set num_threads=1
op
set resting = $curplot

let imbalance_na = -1e9
let imbalance_na = 1e9 * i(vhold)
let rail = -1e9
let rail = v(vdd)

setplot new
set summary = $curplot
let ready = 1
let imbalance_na = {$resting}.imbalance_na
if imbalance_na <= -1e9
  echo "Error: out1 is not held by vhold"
  let ready = 0
end
let rail = {$resting}.rail
if rail <= 0
  echo "Error: no vdd node to hold vout at"
  let ready = 0
end

* vout to the rail, then the supply current
if ready
  alter @vvout[dc] = rail
  op
  set railed = $curplot
  let vout_v = -1e9
  let vout_v = v(vout)
  let supply = -1e9
  let supply = i(vcell)
  setplot $summary
  let vout_v = {$railed}.vout_v
  let supply = {$railed}.supply
  if abs(vout_v - rail) > 1e-3
    echo "Error: vout is not held by vvout"
    let ready = 0
  end
  if supply <= 0
    echo "Error: no vcell ammeter in the cell's supply"
    let ready = 0
  end
end

* figures
if ready
  let buffer_ua = 0.5e6 * supply
  let source_less_sink_pct = 0.1 * imbalance_na / buffer_ua
  echo "imbalance_na = $&imbalance_na"
  echo "buffer_ua = $&buffer_ua"
  echo "source_less_sink_pct = $&source_less_sink_pct"
end
.endc
