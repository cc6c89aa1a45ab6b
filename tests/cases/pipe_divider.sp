* pipe_divider: divider from a source raised by step
* ----------------------------------------------------------------------
* pipe_divider.sp  divider of 1/4 for the pipe-mode simulator
* ----------------------------------------------------------------------

.param step=0

vin    in    0     {1 + step}
rtop   in    out   3k
rbottom out  0     1k

.control
set num_threads=1
.endc

.end
