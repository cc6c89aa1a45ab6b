* pipe_unknown_cell: instance of a subcircuit that is not defined
* ----------------------------------------------------------------------
* pipe_unknown_cell.sp  deck that ngspice rejects on loading
* ----------------------------------------------------------------------

vin    in    0     1
rtop   in    out   3k
xmissing out 0     missing_cell

.control
set num_threads=1
.endc

.end
