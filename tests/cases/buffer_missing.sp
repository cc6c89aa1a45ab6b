* buffer_missing: channel without the buffer node
* ----------------------------------------------------------------------
* buffer_missing.sp  no node x under xdut.xamp.xoutput
* ----------------------------------------------------------------------

vout   vout  0     pwl(0 0.6 70u 0.6 70.5u 0.1 72u 0.6)
rload  vout  0     1k

.control
tran 50n 170u
.endc
