* bias_unit_low: tail copy 4% high, DAC unit copy 12% low
* ----------------------------------------------------------------------
* bias_unit_low.sp  copy currents against the 4 uA of bias_board
* ----------------------------------------------------------------------

* needs bias_board; a DAC unit's design is 12 nA at 4 uA
itail  vdd   tail  4.16u
iunit  vdd   unit  10.56n
