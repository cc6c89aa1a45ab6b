* channel: power-up, closed-loop gain and settling into the SAR's sampling capacitor, both signs

.include ../spice/preamp_amp.spice
.include ../spice/preamp_channel.spice

* supplies and board
vdd    vdd   0     pwl(0 0 5u {vdd})
vss    vss   0     0
vref   vrefs 0     {vref}
rref   vrefs ref   10

* The bias current arrives 10 us after the supply, with a 100 ns edge.
* viref reads the source's own current for the power-up measure.
iref   vdd   irefs pwl(0 0 15u 0 15.1u 5u)
viref  irefs iref  0
riref  vdd   iref  10meg
ciref  vdd   iref  1p

* Input 50 mV above ref at 50 us, 20 mV below it at 100 us and 50 mV
* below it at 120 us, 10 ns edges, through the source impedance. The
* falling gain is read 20 mV below ref because 50 mV takes vout to 0.1 V,
* under the low end of the linear output range at every corner.
vin    vins  0     pwl(0 {vref} 50u {vref} 50.01u {vref + 0.05}
+                      100u {vref + 0.05} 100.01u {vref - 0.02}
+                      120u {vref - 0.02} 120.01u {vref - 0.05})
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

* The SAR's 10 pF is connected to vout by a transmission gate from 70 to
* 90 us with the output 0.5 V above ref, and from 140 to 160 us with it
* 0.5 V below, and holds its sample in between. A multiplexed SAR's plate
* can hold anything between the rails, so ahead of each connection it is
* reset to the rail far from the output, 0 V and then vdd. Reset to 0 V,
* the negative case is a 0.1 V step that settled in 0.06 us at tt,
* against 0.55 us from vdd. Low-VT devices keep the PMOS conducting at
* 1.1 V with a 1.62 V supply.
* The vdd preset is held only for the last 0.8 us before the second
* connection, away from the falling level windows. A plate at vdd leaks
* through the open gate's low-VT PMOS into vout, which moved those levels
* by up to 1.5 mV at fs, 70 C.
* switch drives from the SAR's logic, 10 ns edges through 1 kohm
vreset resets 0    pwl(0 0 5u {vdd} 69.9u {vdd} 69.91u 0)
rreset resets reset 1k
vpre   pre   0     0
xsr    plate reset pre  0     sky130_fd_pr__nfet_01v8     w=10 l=0.15
+      ad=2.9 as=2.9 pd=20.58 ps=20.58
vpreset presets 0  pwl(0 0 5u {vdd} 139.1u {vdd} 139.11u 0 139.9u 0 139.91u {vdd})
rpreset presets preset 1k
xpreset plate preset vdd vdd  sky130_fd_pr__pfet_01v8     w=20 l=0.15
+      ad=5.8 as=5.8 pd=40.58 ps=40.58
vsn    sns   0     pwl(0 0 70u 0 70.01u {vdd} 90u {vdd} 90.01u 0
+                      140u 0 140.01u {vdd} 160u {vdd} 160.01u 0)
rsn    sns   sn    1k
vsp    sps   0     pwl(0 0 5u {vdd} 70u {vdd} 70.01u 0 90u 0 90.01u {vdd}
+                      140u {vdd} 140.01u 0 160u 0 160.01u {vdd})
rsp    sps   sp    1k
xtgn   vout  sn    plate 0    sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15
+      ad=2.9 as=2.9 pd=20.58 ps=20.58
xtgp   vout  sp    plate vdd  sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35
+      ad=5.8 as=5.8 pd=40.58 ps=40.58
csample plate 0    10p

.include channel_measure.inc
.include buffer_node_measure.inc

.end
