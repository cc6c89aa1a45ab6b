* network_ideal: 9 to 1 divider
* ----------------------------------------------------------------------
* network_ideal.sp  ratio of exactly 10
* ----------------------------------------------------------------------

* needs network_bench
rtop   sense fb    9k
rfoot  fb    ref   1k
