* unity_loop: phase margin of the amplifier as a unity-gain follower

.include ../spice/preamp_amp.spice

* The margin belongs to the amplifier, so vin sits on the reference
* source itself. A source resistance filters the pair's gate capacitance
* and hides a peak of the loop gain above the crossover.
vin    vin   0     {vref}

.include follower.inc

.end
