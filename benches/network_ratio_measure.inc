* ----------------------------------------------------------------------
* network_ratio_measure.inc  inverse feedback factor from a sense step
* ----------------------------------------------------------------------

* The step is that of the channel's output for a 50 mV input. Every op
* opens a plot of its own, so the figures are kept in a separate plot and
* each operating point is read by its plot's name.

.control
set num_threads=1
op
set rest = $curplot
let sense_v = -1e9
let sense_v = v(sense)

setplot new
set work = $curplot
let ready = 1
let sense_v = {$rest}.sense_v
if sense_v <= -1e9
  echo "Error: no sense node"
  let ready = 0
end

* sense step
if ready
  let level = sense_v + 0.5
  alter @vsense[dc] = level
  op
  set stepped = $curplot
  setplot $work
  strcmp difference $stepped $rest
  if $difference = 0
    echo "Error: the operating point with sense stepped failed"
    let ready = 0
  end
end

* differences across the step
if ready
  let sense_step = {$stepped}.v(sense) - {$rest}.v(sense)
  let ref_step = {$stepped}.v(ref) - {$rest}.v(ref)
  let fb_step = {$stepped}.v(fb) - {$rest}.v(fb)
  if sense_step < 0.25
    echo "Error: sense did not follow the vsense step"
    let ready = 0
  end
end
if ready
  let across = fb_step - ref_step
  if abs(across) < 1e-6 * sense_step
    echo "Error: fb does not move with sense"
    let ready = 0
  end
end

if ready
  let gain = (sense_step - ref_step) / across
  echo "gain = $&gain"
end
.endc
