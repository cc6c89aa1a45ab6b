* couplings_garbled: a capacitor value that is no number
.subckt amp_input vdd vss vbp inp inn dp1 dp2 dm1 dm2 load_a
Cw0 dp1 tail 50f
Cw1 dp2 tail 50,2f
Cw2 dp1 inp 17.8f
Cw3 dp2 inn 17.8f
.ends amp_input
