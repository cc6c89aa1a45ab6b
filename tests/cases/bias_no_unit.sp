* bias_no_unit: DAC unit copy into a resistor, no vunit to read
* ----------------------------------------------------------------------
* bias_no_unit.sp  tail copy held, unit copy unheld
* ----------------------------------------------------------------------

vdd    vdd   0     1.8
iref   vdd   board 4u
viref  board iref  0
rload  iref  0     150k

vtail  tail  0     1.15
itail  vdd   tail  4u
iunit  vdd   unit  12n
runit  unit  0     1meg
