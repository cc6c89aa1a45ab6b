* couplings_symmetric: pair and mirror drains with mirrored couplings
.subckt amp_input vdd vss vbp inp inn dp1 dp2 dm1 dm2 load_a
Cw0 dp1 tail 50f
Cw1 dp2 tail 49.5f
Cw2 dp1 inp 17.8f
Cw3 dp2 inn 17.8f
Cw4 dp1 inn 1.33f
Cw5 dp2 inp 1.33f
Cw6 dp1 dp2 14.6f
Cw7 vss dp1 2.6f
Cw8 dp2 vss 2.6f
* below the floor: 0.05 fF against nothing
Cw9 dp1 load_a 0.05f
Cw10 dm1 vss 3.4f
Cw11 dm2 vss 3.45f
Cw12 dm1 sa 1.06f
Cw13 dm2 sb 1.07f
Cw14 dm1 sb 0.25f
Cw15 dm2 sa 0.27f
Cw16 dm1 load_a 2.54f
Cw17 dm2 load_a
+ 2.54e-15
Cw18 tail vss 0.41p
.ends amp_input
