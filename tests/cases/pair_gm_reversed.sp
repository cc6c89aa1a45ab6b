* pair_gm_reversed: 120 uS stage with its inputs crossed
* ----------------------------------------------------------------------
* pair_gm_reversed.sp  out1 rises with inp
* ----------------------------------------------------------------------

* needs pair_gm_bench
gstage out1  0     inn   inp   120u
