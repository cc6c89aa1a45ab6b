* dac: step size and linearity of trim_dac alone over its 64 codes

* supplies
vdd    vdd   0     {vdd}
vss    vss   0     0

* vbt diode, eight of the 64 bias_mirror units at their share of its current
xmpt0  vbt   vbt   vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpt1  vbt   vbt   vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpt2  vbt   vbt   vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpt3  vbt   vbt   vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpt4  vbt   vbt   vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpt5  vbt   vbt   vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpt6  vbt   vbt   vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmpt7  vbt   vbt   vdd   vdd   sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
ibias  vbt   0     91.2n

* code bits, set by the sweep in the measurement
vt5    trim5 0     0
vt4    trim4 0     0
vt3    trim3 0     0
vt2    trim2 0     0
vt1    trim1 0     0
vt0    trim0 0     0

* outputs held at the level of load_a and out1 in the channel
vtrim_a trim_a 0   0.72
vtrim_b trim_b 0   0.72

xdut   vdd vss vbt trim0 trim1 trim2 trim3 trim4 trim5 trim_a trim_b  trim_dac

.include dac_measure.inc

.end
