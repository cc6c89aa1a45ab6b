* channel_fall_missing: one step and one connection only
* ----------------------------------------------------------------------
* channel_fall_missing.sp  no falling step and no second connection
* ----------------------------------------------------------------------

vsupply vdd  0     pwl(0 0 5u 1.8)
ibias  0     irefs pwl(0 0 15u 0 15.1u 5u)
viref  irefs 0     0

vstep  vin   0     pwl(0 0.6 50u 0.6 50.01u 0.65)
vgain  vout  0     pwl(0 0 5u 0.95 50u 0.95 50.01u 1.4475)

vcharge drive 0    pwl(0 0.2 70u 0.2 70.001u 1.1)
rcharge drive plate 50k
csample plate 0    10p
