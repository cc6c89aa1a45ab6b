* pipe_missing_include: include file that does not exist
* ----------------------------------------------------------------------
* pipe_missing_include.sp  deck whose include is missing
* ----------------------------------------------------------------------

.include missing_netlist.spice

vin    in    0     1
rtop   in    out   3k
rbottom out  0     1k

.control
set num_threads=1
.endc

.end
