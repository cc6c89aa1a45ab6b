* ----------------------------------------------------------------------
* loop_margin.inc  loop gain and phase margin by Tian's injection
* ----------------------------------------------------------------------

* The deck places the probe as `vprobe ret inj dc 0 ac {1-ai}` and
* `iprobe 0 inj dc 0 ac {ai}`, where the loop returns at ret and goes on
* from inj. The margin is the worst over every 0 dB crossing, falling or
* rising.

.param ai = 0

.control
set num_threads=1

alterparam ai = 0
reset
ac dec 100 100 1g
alterparam ai = 1
reset
ac dec 100 100 1g

let tv = -ac1.v(ret) / ac1.v(inj)
let ti = -ac2.i(vprobe) / (1 + ac2.i(vprobe))
let loop = (tv * ti - 1) / (tv + ti + 2)
let gain = db(loop)
let phase = cph(loop) * 180 / pi
let hz = real(ac1.frequency)

let worst = 1000
let crossings = 0
let first = 0
let count = length(gain)
let index = 1
while index < count
  let below = index - 1
  let before = gain[below]
  let after = gain[index]
  if ((before > 0) & (after <= 0)) | ((before <= 0) & (after > 0))
    let share = before / (before - after)
    let angle = phase[below] + share * (phase[index] - phase[below])
    let margin = 180 + angle
    let crossings = crossings + 1
    if first = 0
      let first = hz[below] + share * (hz[index] - hz[below])
    end
    if margin < worst
      let worst = margin
    end
  end
  let index = index + 1
end

let loop_gain_db = gain[0]
let crossover_mhz = first / 1e6
echo "loop_gain_db = $&loop_gain_db"
echo "crossings = $&crossings"
echo "crossover_mhz = $&crossover_mhz"
if crossings > 0
  echo "phase_margin_deg = $&worst"
else
  echo "Error: the loop gain never crosses 0 dB"
end
.endc
