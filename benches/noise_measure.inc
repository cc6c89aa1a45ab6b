* ----------------------------------------------------------------------
* noise_measure.inc  input noise integrated over the ECG band
* ----------------------------------------------------------------------

* ngspice's own total stops at the last sweep point below the upper
* frequency (144 Hz for 150 Hz at 50 points a decade), so the band is
* integrated here by trapezoids, with the spectrum interpolated at 150 Hz.

.control
set num_threads=1
noise v(vout) vin dec 50 0.5 200
setplot noise1
wrdata noise_curve.txt inoise_spectrum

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

let input_noise_uvrms = sqrt(power) * 1e6
echo "input_noise_uvrms = $&input_noise_uvrms"
.endc
