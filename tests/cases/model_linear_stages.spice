* ----------------------------------------------------------------------
* model_linear_stages.spice  linear stand-ins for the model's block runs
* ----------------------------------------------------------------------

* Known Norton figures: amp_input delivers -100 uS (vp - vn) plus 2 nS
* per volt of common mode into out1 and loads it with 1 uS; amp_output
* delivers -1 mS v(out1) into vout, loads vout with 10 uS and out1 with
* 0.5 uS.

.subckt amp_input vdd vss vbp inp inn dp1 dp2 dm1 dm2 load_a
gdiff  dp1   0     inp   inn   100u
gplus  0     dp1   inp   0     1n
gminus 0     dp1   inn   0     1n
rout   dm2   0     1meg
rload  load_a 0    1k
rdp2   dp2   load_a 1k
rdm1   dm1   load_a 1k
.ends amp_input

.subckt amp_output vdd vss vbp out1 vout
gsecond vout 0     out1  0     1m
rout    vout 0     100k
rin     out1 0     2meg
.ends amp_output
