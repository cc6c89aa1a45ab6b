* channel: power-up, closed-loop gain and settling into the SAR's sampling capacitor

.include ../spice/preamp_amp.spice
.include ../spice/preamp_channel.spice

* supplies and board
vdd    vdd   0     pwl(0 0 5u {vdd})
vss    vss   0     0
vref   vrefs 0     {vref}
rref   vrefs ref   10
iref   vdd   iref  5u
riref  vdd   iref  10meg
ciref  vdd   iref  1p

* 50 mV input step at 40 us, 10 ns edge, through the source impedance
vin    vins  0     pwl(0 {vref} 40u {vref} 40.01u {vref + 0.05})
rin    vins  vin   10k

* trim at midscale (code 32)
vt5    trim5 0     pwl(0 0 5u {vdd})
vt4    trim4 0     0
vt3    trim3 0     0
vt2    trim2 0     0
vt1    trim1 0     0
vt0    trim0 0     0

* sense joins vout on the amplifier's side of the sampling switch, so the
* loop stays closed while the switch is open
xdut   vdd vss iref ref vin vout vout trim0 trim1 trim2 trim3 trim4 trim5
+      preamp_channel

* estimated wire from the output pad to the sampling switch
cwire  vout  0     100f

* The SAR's 10 pF rests at 0 V through its reset switch until 69.9 us,
* the transmission gate connects it to vout from 70 us to 90 us, and the
* sample is then held. Low-VT devices keep the PMOS conducting at 1.1 V
* with a 1.62 V supply.
* switch drives from the SAR's logic, 10 ns edges through 1 kohm
vreset resets 0    pwl(0 0 5u {vdd} 69.9u {vdd} 69.91u 0)
rreset resets reset 1k
vpre   pre   0     0
xsr    plate reset pre  0     sky130_fd_pr__nfet_01v8     w=10 l=0.15
+      ad=2.9 as=2.9 pd=20.58 ps=20.58
vsn    sns   0     pwl(0 0 70u 0 70.01u {vdd} 90u {vdd} 90.01u 0)
rsn    sns   sn    1k
vsp    sps   0     pwl(0 0 5u {vdd} 70u {vdd} 70.01u 0 90u 0 90.01u {vdd})
rsp    sps   sp    1k
xtgn   vout  sn    plate 0    sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
+      ad=2.9 as=2.9 pd=20.58 ps=20.58
xtgp   vout  sp    plate vdd  sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35
+      ad=5.8 as=5.8 pd=40.58 ps=40.58
csample plate 0    10p

.include channel_measure.inc
.include buffer_node_measure.inc

.end
