* channel_slow_rest: an output that comes to rest late
* ----------------------------------------------------------------------
* channel_slow_rest.sp  output that comes to rest at 35.6 us
* ----------------------------------------------------------------------

vstep  vin   0     pwl(0 0.6 40u 0.6 40.01u 0.65)

* 10 mV of rise from 5 to 39 us
vgain  vout  0     pwl(0 0 5u 0.94 39u 0.95 40u 0.95 40.5u 1.45 96u 1.45)

vcharge drive 0    pwl(0 0.2 70u 0.2 70.001u 1.1)
rcharge drive plate 50k
csample plate 0    10p
