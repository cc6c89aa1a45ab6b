* loop_two_pole: two-pole loop behind an output resistance
* ----------------------------------------------------------------------
* loop_two_pole.sp  two-pole loop with output resistance and load
* ----------------------------------------------------------------------

* first pole, 60 dB at 995 Hz, inverting
gfirst n1    0     inj   0     1m
rfirst n1    0     1meg
cfirst n1    0     160p

* The output resistance into the input load sets the second pole
* (2 MHz) and a divider of 0.8, which only the combined injection sees.
ebuf   drive 0     n1    0     1
rout   drive ret   10k
rload  inj   0     40k
cload  inj   0     10p

vprobe ret   inj   dc 0 ac {1-ai}
iprobe 0     inj   dc 0 ac {ai}
