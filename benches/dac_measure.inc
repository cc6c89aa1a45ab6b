* ----------------------------------------------------------------------
* dac_measure.inc  step size, DNL and monotonicity over 64 codes
* ----------------------------------------------------------------------

* Every op opens a plot of its own, so the sweep keeps its vectors in a
* separate plot and reads each result by the name of the op's plot.

.control
set num_threads=1
op
set first = $curplot

* rail and outputs
let rail = -1e9
let rail = v(vdd)
let differential = -1e9
let differential = i(vtrim_b) - i(vtrim_a)

setplot new
set sweep = $curplot
let ready = 1
let rail = {$first}.rail
if rail <= 0
  echo "Error: no vdd node to take the logic level from"
  let ready = 0
end
let differential = {$first}.differential
if differential <= -1e9
  echo "Error: trim_a and trim_b are not held by vtrim_a and vtrim_b"
  let ready = 0
end

* code sweep
if ready
  let output = vector(64)
  let failures = 0
  set previous = $first
  let code = 0
  while code < 64
    let level = rail * (code - 2 * floor(code / 2))
    alter @vt0[dc] = level
    let level = rail * (floor(code / 2) - 2 * floor(code / 4))
    alter @vt1[dc] = level
    let level = rail * (floor(code / 4) - 2 * floor(code / 8))
    alter @vt2[dc] = level
    let level = rail * (floor(code / 8) - 2 * floor(code / 16))
    alter @vt3[dc] = level
    let level = rail * (floor(code / 16) - 2 * floor(code / 32))
    alter @vt4[dc] = level
    let level = rail * floor(code / 32)
    alter @vt5[dc] = level
    op
    set result = $curplot
    strcmp difference $result $previous
    set previous = $result
    setplot $sweep
    if $difference = 0
      let failures = failures + 1
    else
      let output[code] = {$result}.i(vtrim_b) - {$result}.i(vtrim_a)
    end
    let code = code + 1
  end
  if failures > 0
    echo "Error: $&failures operating points of the code sweep failed"
    let ready = 0
  end
end

* figures
if ready
  let steps = output[1,63] - output[0,62]
  let mean = (output[63] - output[0]) / 63
  let wrong = 0
  let index = 0
  while index < 63
    if steps[index] < 0
      let wrong = wrong + 1
      let from = index
      let to = index + 1
      echo "Error: step from code $&from to $&to has the wrong sign"
    end
    let index = index + 1
  end
  if mean <= 0
    echo "Error: the differential current does not rise with the code"
    let wrong = wrong + 1
  end

  if wrong = 0
    let lsb_na = 1e9 * mean
    echo "lsb_na = $&lsb_na"
    let dnl_lsb = 0
    let dnl_code = 0
    let index = 0
    while index < 63
      let error = abs(steps[index] / mean - 1)
      if error > dnl_lsb
        let dnl_lsb = error
        let dnl_code = index + 1
      end
      let index = index + 1
    end
    echo "dnl_lsb = $&dnl_lsb"
    echo "dnl_code = $&dnl_code"
  end
end
.endc
