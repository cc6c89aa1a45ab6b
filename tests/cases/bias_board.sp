* bias_board: bench surroundings of an ideal bias mirror
* ----------------------------------------------------------------------
* bias_board.sp  4 uA into iref through viref, copies held at their levels
* ----------------------------------------------------------------------

vdd    vdd   0     1.8
iref   vdd   board 4u
viref  board iref  0
rload  iref  0     150k

vtail  tail  0     1.15
vunit  unit  0     0.72
