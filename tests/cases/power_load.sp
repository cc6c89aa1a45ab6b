* power_load: resistor and current loads on a 1.8 V supply
* ----------------------------------------------------------------------
* power_load.sp  known supply power after a start-up surge
* ----------------------------------------------------------------------

vdd    vdd   0     pwl(0 0 2u 1.8)

* 9k divider to vout and a 50 uA sink, 0.45 mW in all
rtop   vdd   vout  4.5k
rbottom vout 0     4.5k

* 1 mA surge that ends before the 30-40 us window
isink  vdd   0     pwl(0 0 2u 1m 20u 1m 21u 50u)
