* bias_no_reference: nothing flows into iref
* ----------------------------------------------------------------------
* bias_no_reference.sp  copies held, the iref pin left open
* ----------------------------------------------------------------------

vdd    vdd   0     1.8
viref  board iref  0
rboard board 0     1meg
rload  iref  0     150k

vtail  tail  0     1.15
itail  vdd   tail  4u
vunit  unit  0     0.72
iunit  vdd   unit  12n
