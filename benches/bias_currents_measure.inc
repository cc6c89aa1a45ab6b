* ----------------------------------------------------------------------
* bias_currents_measure.inc  tail and DAC unit copies against iref
* ----------------------------------------------------------------------

.control
set num_threads=1
op

* design ratios to iref: a tail unit 1:1, a DAC unit 15 nA per 5 uA
let tail_design = 1
let unit_design = 15e-9 / 5e-6

* ammeters
let ready = 1
let reference = -1e9
let reference = i(viref)
if reference <= -1e9
  echo "Error: no viref ammeter at the iref pin"
  let ready = 0
else
  if reference <= 0
    echo "Error: no current into iref"
    let ready = 0
  end
end
let tail = -1e9
let tail = i(vtail)
if tail <= -1e9
  echo "Error: no vtail ammeter on the tail unit copy"
  let ready = 0
end
let unit = -1e9
let unit = i(vunit)
if unit <= -1e9
  echo "Error: no vunit ammeter on the DAC unit copy"
  let ready = 0
end

* figures
if ready
  let tail_ratio = tail / reference
  let unit_na_per_ua = 1000 * unit / reference
  echo "tail_ratio = $&tail_ratio"
  echo "unit_na_per_ua = $&unit_na_per_ua"
  let tail_error = 100 * abs(tail_ratio / tail_design - 1)
  let unit_error = 100 * abs(unit / reference / unit_design - 1)
  let ratio_error_pct = max(tail_error, unit_error)
  echo "ratio_error_pct = $&ratio_error_pct"
end
.endc
