* network_no_sense: divider with its top on another node
* ----------------------------------------------------------------------
* network_no_sense.sp  no sense node to read
* ----------------------------------------------------------------------

vsense top   0     0.6
vrefs  refs  0     0.6
rref   refs  ref   10
rtop   top   fb    9k
rfoot  fb    ref   1k
