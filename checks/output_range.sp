* output_range: incremental gain of the closed-loop channel over its output swing

.include ../spice/preamp_amp.spice
.include ../spice/preamp_channel.spice

* supplies and board
vdd    vdd   0     {vdd}
vss    vss   0     0
vref   vrefs 0     {vref}
rref   vrefs ref   10
iref   vdd   iref  5u
riref  vdd   iref  10meg

* input swept by the measure, through the source impedance
vin    vins  0     {vref}
rin    vins  vin   10k

* trim at midscale (code 32)
vt5    trim5 0     {vdd}
vt4    trim4 0     0
vt3    trim3 0     0
vt2    trim2 0     0
vt1    trim1 0     0
vt0    trim0 0     0

* sense joins vout, as in the channel bench
xdut   vdd vss iref ref vin vout vout trim0 trim1 trim2 trim3 trim4 trim5
+      preamp_channel
cload  vout  0     10p

.include output_range_measure.inc

.end
