* network_ratio: divider ratio of feedback_network alone from a step at sense

* sense at the output's rest level, stepped by the measurement
vsense sense 0     {vref}

* reference through the board's 10 ohm
vref   refs  0     {vref}
rref   refs  ref   10
vss    vss   0     0

xdut   sense fb ref vss  feedback_network

.include network_ratio_measure.inc

.end
