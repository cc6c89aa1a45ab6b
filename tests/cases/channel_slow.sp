* channel_slow: plate charged with tau = 10 us
* ----------------------------------------------------------------------
* channel_slow.sp  plate still charging at the end of the run
* ----------------------------------------------------------------------

vstep  vin   0     pwl(0 0.6 40u 0.6 40.01u 0.65)
vgain  vout  0     pwl(0 0 5u 0.95 40u 0.95 40.01u 1.4475)

vcharge drive 0    pwl(0 0.2 70u 0.2 70.001u 1.1)
rcharge drive plate 1meg
csample plate 0    10p
