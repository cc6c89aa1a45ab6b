* loop_above: loop gain above 0 dB over the whole sweep
* ----------------------------------------------------------------------
* loop_above.sp  loop that stays above 0 dB up to 1 GHz
* ----------------------------------------------------------------------

* 40 dB, flat and inverting
eflat  drive 0     inj   0     -100

rout   drive ret   1k
rload  inj   0     3k

vprobe ret   inj   dc 0 ac {1-ai}
iprobe 0     inj   dc 0 ac {ai}
