* ----------------------------------------------------------------------
* model_common_mode.spice  amp_input stand-in with known common-mode parts
* ----------------------------------------------------------------------

* Per volt of common mode, dp1 takes 2 nS, plus 10 uS per volt of vp - vn
* (the imbalance part) and 0.5 uS per volt of dp1 above load_a's 0.62 V
* (the asymmetry part). At vp - vn = 0.2 mV and dp1 at 0.65 V the parts
* are 2, 15 and 2 nS.

.subckt amp_input vdd vss vbp inp inn dp1 dp2 dm1 dm2 load_a
gdiff  dp1   0     inp   inn   100u
bcm    0     dp1   i = (2n + 10u * (v(inp) - v(inn)) + 0.5u * (v(dp1) - 0.62))
+                      * (v(inp) + v(inn)) / 2
rload  load_a 0    1k
rdp2   dp2   load_a 1k
rdm1   dm1   load_a 1k
rdm2   dm2   0     1meg
.ends amp_input
