* network_stuck: fb shorted to ref
* ----------------------------------------------------------------------
* network_stuck.sp  fb never moves against ref
* ----------------------------------------------------------------------

* needs network_bench
rtop   sense fb    9k
vshort fb    ref   0
