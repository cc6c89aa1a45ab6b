* ----------------------------------------------------------------------
* noise_measure.inc  input noise over the ECG band at three trim codes
* ----------------------------------------------------------------------

* The DAC's bias noise cancels between its two outputs only near
* midscale, so the figure is the worst of codes 0, 32 and 63. The deck
* must hold the supply source vdd and the trim sources vt0 to vt5.

* ngspice's own total stops at the last sweep point below the upper
* frequency (144 Hz for 150 Hz at 50 points a decade), so the band is
* integrated here by trapezoids, with the spectrum interpolated at 150 Hz.

* Loop counters live in the const plot. A let made while a noise plot is
* current makes a new vector there and leaves the counter unchanged.

.control
set num_threads=1
let failed = 0
let high = 0
let high = @vdd[dc]
if high <= 0
  echo "Error: no supply source vdd to take the trim level from"
  let failed = 1
end
compose codes values 0 32 63
let figures = vector(3)
let run = 0
while run < 3

  * trim code
  let code = codes[run]
  let level0 = high * (floor(code / 1) - 2 * floor(code / 2))
  let level1 = high * (floor(code / 2) - 2 * floor(code / 4))
  let level2 = high * (floor(code / 4) - 2 * floor(code / 8))
  let level3 = high * (floor(code / 8) - 2 * floor(code / 16))
  let level4 = high * (floor(code / 16) - 2 * floor(code / 32))
  let level5 = high * (floor(code / 32) - 2 * floor(code / 64))
  alter vt0 dc = $&level0
  alter vt1 dc = $&level1
  alter vt2 dc = $&level2
  alter vt3 dc = $&level3
  alter vt4 dc = $&level4
  alter vt5 dc = $&level5

  * a missing trim source leaves the check at its first value
  let mismatch = 1
  let mismatch = abs(@vt0[dc] - level0) + abs(@vt1[dc] - level1) + abs(@vt2[dc] - level2)
  let mismatch = mismatch + abs(@vt3[dc] - level3) + abs(@vt4[dc] - level4) + abs(@vt5[dc] - level5)
  if mismatch > 1e-9
    echo "Error: trim sources vt0 to vt5 could not be set to code $&code"
    let failed = 1
  end

  * spectrum, with each source's density kept for the split
  noise v(vout) vin dec 50 0.5 200 1
  setplot previous
  if code = 32
    write noise_split.raw
    wrdata noise_curve.txt inoise_spectrum
  end

  * band power
  let hz = real(frequency)
  let density = real(inoise_spectrum) * real(inoise_spectrum)
  let top = 150
  let power = 0
  let count = length(hz)
  let index = 1
  while index < count
    let below = index - 1
    if hz[index] <= top
      let power = power + (density[below] + density[index]) / 2 * (hz[index] - hz[below])
    else
      if hz[below] < top
        let share = (top - hz[below]) / (hz[index] - hz[below])
        let edge = density[below] + share * (density[index] - density[below])
        let power = power + (density[below] + edge) / 2 * (top - hz[below])
      end
    end
    let index = index + 1
  end
  let figure = sqrt(power) * 1e6
  set result = "$&figure"

  setplot const
  let figures[run] = $result
  let run = run + 1
end

* figures, worst last
if failed = 0
  let noise_code0_uvrms = figures[0]
  let noise_code32_uvrms = figures[1]
  let noise_code63_uvrms = figures[2]
  let input_noise_uvrms = vecmax(figures)
  echo "noise_code0_uvrms = $&noise_code0_uvrms"
  echo "noise_code32_uvrms = $&noise_code32_uvrms"
  echo "noise_code63_uvrms = $&noise_code63_uvrms"
  echo "input_noise_uvrms = $&input_noise_uvrms"
end
.endc
