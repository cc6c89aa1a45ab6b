* channel_still: plate already at its final value
* ----------------------------------------------------------------------
* channel_still.sp  plate that never leaves the 1 mV band
* ----------------------------------------------------------------------

vstep  vin   0     pwl(0 0.6 40u 0.6 40.01u 0.65)
vgain  vout  0     pwl(0 0 5u 0.95 40u 0.95 40.01u 1.4475)

vcharge drive 0    1.1
rcharge drive plate 50k
csample plate 0    10p
