* ----------------------------------------------------------------------
* preamp_amp.spice  two-stage amplifier with its offset trim
* ----------------------------------------------------------------------

.subckt preamp_amp vdd vss vbp vbt inp inn vout
+ trim0 trim1 trim2 trim3 trim4 trim5

* the pair's drains meet the mirror's here, dp1 and dm2 as out1
xinput  vdd vss vbp inp inn out1 load_a load_a out1 load_a  amp_input
xoutput vdd vss vbp out1 vout            amp_output
xtrim   vdd vss vbt trim0 trim1 trim2 trim3 trim4 trim5 load_a out1  trim_dac

* Estimated wire loads between the cells, 0.1 fF/um of metal 1 and 2
* plus vias. Wiring inside every cell comes from its extracted layout.
cwout1   out1   vss  30f     $ 250 um, input mirror to amp_output and the DAC
cwload   load_a vss  15f     $ 120 um, mirror diode to the DAC
cwvbp    vbp    vss  40f     $ 350 um, bias_mirror to the tail and amp_output
cwvbt    vbt    vss  15f     $ 120 um, to the DAC array
cwinp    inp    vss  10f     $ pad side of the pair
cwinn    inn    vss  10f     $ feedback side of the pair
cwvout   vout   vss  50f     $ 400 um, wide strap from amp_output to the switch

.ends preamp_amp
