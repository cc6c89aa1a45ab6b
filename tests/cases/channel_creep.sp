* channel_creep: plate creeping by 1 mV/us after the charge
* ----------------------------------------------------------------------
* channel_creep.sp  fast charge followed by a steady creep
* ----------------------------------------------------------------------

vstep  vin   0     pwl(0 0.6 40u 0.6 40.01u 0.65)
vgain  vout  0     pwl(0 0 5u 0.95 40u 0.95 40.01u 1.4475)

* The creep passes through the 85-90 us average near 87.5 us, so a
* last entry into the 1 mV band exists even though the plate never settles.
vcharge drive 0    pwl(0 0.2 70u 0.2 70.001u 1.1 90u 1.12)
rcharge drive plate 50k
csample plate 0    10p
