* buffer_dip_late: buffer node with its deeper dip late in the window
* ----------------------------------------------------------------------
* buffer_dip_late.sp  buffer node with its deeper dip late in the window
* ----------------------------------------------------------------------

* node x three levels down, as in the channel
.subckt output_stage
vx     x     0     pwl(0 0.9 71u 0.9 71.5u -0.1 72u 0.9 79u 0.9 79.5u -0.25 80u 0.9 94u 0.9 94.5u -0.5 95u 0.9)
.ends output_stage

.subckt amplifier
xoutput output_stage
.ends amplifier

.subckt channel
xamp   amplifier
.ends channel

xdut   channel

.control
tran 50n 100u
.endc
