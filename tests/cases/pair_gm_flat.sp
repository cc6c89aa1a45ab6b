* pair_gm_flat: 120 uS stage with no pole
* ----------------------------------------------------------------------
* pair_gm_flat.sp  ideal transconductance into out1
* ----------------------------------------------------------------------

* needs pair_gm_bench, out1 falls as inp rises
gstage out1  0     inp   inn   120u
