* couplings_double: dp1 has twice the tail capacitance of dp2
.subckt amp_input vdd vss vbp inp inn dp1 dp2 dm1 dm2 load_a
Cw0 dp1 tail 100f
Cw1 dp2 tail 50f
Cw2 dp1 inp 17.8f
Cw3 dp2 inn 17.8f
Cw4 dm1 vss 3.4f
Cw5 dm2 vss 3.4f
.ends amp_input
