* noise: input-referred noise of the channel from 0.5 to 150 Hz

.include ../spice/preamp_amp.spice
.include ../spice/preamp_channel.spice

* supplies and board
vdd    vdd   0     {vdd}
vss    vss   0     0
vref   vrefs 0     {vref}
rref   vrefs ref   10
iref   vdd   iref  5u
riref  vdd   iref  10meg
ciref  vdd   iref  1p

* the source impedance is kept noiseless, so the figure is the channel's own
vin    vins  0     {vref} ac 1
rin    vins  vin   10k noisy=0

* trim sources, set to codes 0, 32 and 63 in turn by the measure
vt5    trim5 0     {vdd}
vt4    trim4 0     0
vt3    trim3 0     0
vt2    trim2 0     0
vt1    trim1 0     0
vt0    trim0 0     0

* sense joins vout on the amplifier's side of the sampling switch
xdut   vdd vss iref ref vin vout vout trim0 trim1 trim2 trim3 trim4 trim5
+      preamp_channel
cload  vout  0     10p

.include noise_measure.inc

.end
