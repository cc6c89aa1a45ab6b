* ----------------------------------------------------------------------
* power_measure.inc  supply power once settled
* ----------------------------------------------------------------------

.control
set num_threads=1
tran 20n 40u
meas tran supply_a avg i(vdd) from=30u to=40u
meas tran supply_v avg v(vdd) from=30u to=40u
meas tran output_v avg v(vout) from=30u to=40u
let power_mw = -supply_a * supply_v * 1e3
echo "power_mw = $&power_mw"
.endc
