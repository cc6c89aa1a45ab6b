* ----------------------------------------------------------------------
* openloop_measure.inc  open-loop gain, UGB, CMRR and headroom
* ----------------------------------------------------------------------

.control
set num_threads=1
op
let headroom_mv = -1e9
let headroom_mv = 1000 * (v(vdd) - v(xamp.xinput.tail) - @m.xrep0.msky130_fd_pr__pfet_01v8[vdsat])
if headroom_mv > -1e9
  echo "tail_headroom_mv = $&headroom_mv"
else
  echo "Error: no tail voltage or tail replica to read the headroom from"
end

* pair margin, the smaller of the two sides
let pair_mv = -1e9
let vsd_out = v(xamp.xinput.tail) - v(xamp.out1)
let vsd_load = v(xamp.xinput.tail) - v(xamp.load_a)
let margin_out = vsd_out - @m.xrep1.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let margin_load = vsd_load - @m.xrep2.msky130_fd_pr__pfet_01v8_lvt[vdsat]
let pair_mv = 1000 * min(margin_out, margin_load)
if pair_mv > -1e9
  echo "pair_headroom_mv = $&pair_mv"
else
  echo "Error: no pair voltages to read the pair headroom from"
end

ac dec 20 0.1 1g
wrdata openloop_curve.txt vdb(vout) vp(vout)
meas ac dc_gain_db find vdb(vout) at=1
meas ac ugb_hz when vdb(vout)=0 fall=1
let ugb = ugb_hz / 1e6
echo "ugb_mhz = $&ugb"
set differential = $&dc_gain_db

alter @vcm[acmag] = 1
ac dec 20 0.1 10
meas ac common_gain_db find vdb(vout) at=1
let cmrr = $differential - common_gain_db
echo "cmrr_db = $&cmrr"
.endc
