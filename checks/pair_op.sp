* pair_op: operating point of one input pair device at ss, 1.62 V, 0 C

.lib @PDK_ROOT@/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp 0
.option seed=1

* half the 20 uA tail into one pair device, gate at the highest input
vdd    vdd   0     1.62
vg     g     0     0.65
itail  vdd   s     12.5u
vd     d     0     0.75
xpair  d g s s sky130_fd_pr__pfet_01v8_lvt l=4 w=200 nf=20
+      ad=29 as=31.9 pd=205.8 ps=226.4 nrd=0.0015 nrs=0.0015

.control
set num_threads=1
op
let vsg = v(s) - v(g)
let tail_vsd = 1.62 - v(s)
echo "source_v = $&v(s)"
echo "vsg_v = $&vsg"
echo "tail_vsd_v = $&tail_vsd"
print @m.xpair.msky130_fd_pr__pfet_01v8_lvt[vth] @m.xpair.msky130_fd_pr__pfet_01v8_lvt[gm] @m.xpair.msky130_fd_pr__pfet_01v8_lvt[vdsat]
.endc

.end
