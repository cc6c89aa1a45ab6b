* unity_source: unity-gain phase margin with vin through a source resistance

.include ../spice/preamp_amp.spice

* the electrode side's resistance, set by the row
.param rsource = 1k

vin    vins  0     {vref}
rin    vins  vin   {rsource}

.include follower.inc

.end
