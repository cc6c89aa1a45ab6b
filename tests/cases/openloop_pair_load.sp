* openloop_pair_load: pair replicas with the load_a side nearer saturation
* ----------------------------------------------------------------------
* openloop_pair_load.sp  pair voltages with load_a the tighter side
* ----------------------------------------------------------------------

* Needs the sky130 library, which the test loads ahead of this file.
* The tail sits at 1.1 V, out1 at 0.70 V and load_a at 0.95 V, so the
* load_a side keeps 0.15 V of VSD and the out1 side 0.40 V.
.subckt input_stage
vtail  tail  0     1.1
.ends input_stage

.subckt amplifier
xinput input_stage
vout1  out1  0     0.70
vload  load_a 0    0.95
.ends amplifier

xamp   amplifier
vin    vin   0     0.6
vinn   inn   0     0.6

ereps  reps  0     xamp.xinput.tail 0 1
erepg1 repg1 0     vin   0     1
erepd1 repd1 0     xamp.out1 0 1
erepg2 repg2 0     inn   0     1
erepd2 repd2 0     xamp.load_a 0 1
xrep1  repd1 repg1 reps  reps  sky130_fd_pr__pfet_01v8_lvt w=200 l=4 nf=20
xrep2  repd2 repg2 reps  reps  sky130_fd_pr__pfet_01v8_lvt w=200 l=4 nf=20

.control
op
print @m.xrep1.msky130_fd_pr__pfet_01v8_lvt[vdsat] @m.xrep2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.endc
