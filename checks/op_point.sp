* op_point: operating point of the channel at rest, tt, 1.8 V, 27 C

.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
.param vdd=1.8 vref=0.6
.include ../netlist/bias_mirror.spice
.include ../netlist/amp_input.spice
.include ../netlist/amp_output.spice
.include ../netlist/trim_dac.spice
.include ../netlist/feedback_network.spice
.include ../../spice/preamp_amp.spice
.include ../../spice/preamp_channel.spice

vdd    vdd   0     {vdd}
vss    vss   0     0
vref   vrefs 0     {vref}
rref   vrefs ref   10
iref   vdd   iref  5u
riref  vdd   iref  10meg
vin    vin   0     {vref}
vt5    trim5 0     {vdd}
vt4    trim4 0     0
vt3    trim3 0     0
vt2    trim2 0     0
vt1    trim1 0     0
vt0    trim0 0     0
xdut   vdd vss iref ref vin vout vout trim0 trim1 trim2 trim3 trim4 trim5
+      preamp_channel

.control
set num_threads=1
set width=200
op
print v(vout) v(xdut.vbp) v(xdut.xamp.xoutput.vbn) v(xdut.vbt) v(xdut.xamp.out1) v(xdut.xamp.load_a) v(xdut.xamp.xinput.tail) v(xdut.xamp.xoutput.x)
print -i(vdd)
show m.xdut.xamp.xinput.xmp1.msky130_fd_pr__pfet_01v8_lvt m.xdut.xamp.xinput.xmn1[0].msky130_fd_pr__nfet_01v8_lvt m.xdut.xamp.xoutput.xm6[0].msky130_fd_pr__nfet_01v8 m.xdut.xamp.xoutput.xmb[0].msky130_fd_pr__pfet_01v8 : id gm gds vdsat vgs vds
show m.xdut.xamp.xinput.xmp0[0].msky130_fd_pr__pfet_01v8 m.xdut.xamp.xoutput.xm7[0].msky130_fd_pr__pfet_01v8 m.xdut.xamp.xoutput.xms[0].msky130_fd_pr__pfet_01v8 m.xdut.xamp.xoutput.xmk[0].msky130_fd_pr__nfet_01v8 m.xdut.xamp.xtrim.xmu0.msky130_fd_pr__pfet_01v8 : id gm gds vdsat vgs vds
.endc

.end
