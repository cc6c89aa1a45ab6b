* bias_tail_low: tail copy 8% low, DAC unit copy 4% high
* ----------------------------------------------------------------------
* bias_tail_low.sp  copy currents against the 4 uA of bias_board
* ----------------------------------------------------------------------

* needs bias_board; a DAC unit's design is 12 nA at 4 uA
itail  vdd   tail  3.68u
iunit  vdd   unit  12.48n
