.. ----------------------------------------------------------------------
.. failures.rst  design failures met, with cause and fix
.. ----------------------------------------------------------------------

=========================
autumn-preamp failures
=========================

Each note gives the failure as it was seen on the schematic, its cause and
its fix. Figures come from the bench named in the note, run with
`signoff sim` at the corner given, on the revision of the cells that the
note describes.

1 Buffer replica noise
======================

Seen: input noise of 16.2 uVrms at tt (noise bench), with 34% of the
noise power from the replica source of the vbn diode.

Cause: the replica branch ran at a fifth of the buffer current, so the
sink copied its noise current five times over, and its power reached out1
25 times. The buffer source and replica were 20/4 um devices.

Fix: the replica carries the full buffer current in five units, and the
buffer source and replica are 80/16 um. Their share fell to 14%.

2 Buffer too weak for the compensation
======================================

Seen: ugb_mhz of 10.6 at tt (openloop) and three 0 dB crossings with a
margin of -63 deg in unity_loop.

Cause: 20/16 um buffer sources at vbp gave 1.3 uA each, so gm_cb fell to
about gm1. Cc then acts only below gm_cb/(2 pi Cc), and the loop sees the
uncompensated amplifier above that.

Fix: the buffer keeps 23 uA from 80/16 um sources, and gm_cb is 2.7 gm1.

3 Pair pushed out of saturation by the mirror
=============================================

Seen: cmrr_db of 25.7 at tt (openloop), with out1 moving 6 V/V for a
common-mode input.

Cause: mirror units of 4/20 um had a VGS of 1.0 V, so MP2 kept 0.19 V of
VSD against a Vdsat of 0.14 V, and its output conductance was ten times
that of MP1.

Fix: a mirror with a lower VGS, then the degenerated lvt mirror of note 4.

4 Mirror flicker against the mirror doublet
===========================================

Seen: with a plain nfet_01v8 mirror of 8/8 um units, 5.1 uVrms at tt and a
unity-gain margin of 57.5 deg at ff_cold. Narrower 4/8 um units gave
60.5 deg and 7.0 uVrms, and 2/2 um units 74 deg and 24 uVrms.

Cause: the mirror's input-referred flicker and the frequency of its
pole-zero doublet both scale with its transconductance, so a plain mirror
could not meet both rows with margin (R5).

Fix: each side is a nfet_01v8_lvt pair of 8/2 um units over a
res_high_po degeneration, first 20 kohm and then 15.2 kohm (note 12). The
degeneration cuts the effective transconductance to 47 uS, and gives
3.49 uVrms at tt, 4.14 uVrms at ff_hot and 66.6 deg at ff_cold.

5 Shared device names in the generator
======================================

Seen: the vbp branch carried 2.75 uA in place of 5 uA, and every PMOS
source fell with it.

Cause: bias_mirror and amp_input both had a device named MN1, and a size
edit made by text replacement changed both.

Fix: device names are unique across the leaf cells (MN5, MP5, MP6 and so
on in bias_mirror).

6 Open-loop gain at ff_hot
==========================

Seen: dc_gain_db of 64.1 at ff_hot (openloop) against the 66 dB limit.

Cause: at ff_hot the pair keeps only 0.25 V of VSD, and its output
conductance rises to 2.3 uS. The second stage, M6 of 4/1 um units at
60 uA against the 100 kohm network, had too little gain to make up for it.

Fix: M7 carries 91 uA and M6 is six 6/1 um units, which gives 70.8 dB at
ff_hot.

7 Longer input pair
===================

Seen: a 300/6 um pair raised A0 to 78.5 dB at tt but cut the unity-gain
margin to 40 deg at ff_hot (unity_loop).

Cause: the larger drain and gate capacitance at load_a and out1 moved the
mirror doublet and the output pole down.

Fix: the pair stays at 200/4 um.

8 Fingered devices in ratioed mirrors
=====================================

Seen: an nfet_01v8 of W = 20 um with nf = 5 carried 5.28 times the
current of a W = 4 um unit with nf = 1 at the same bias (nf = 2 gave
2.11 times).

Cause: the kit's model does not give a fingered device the current of the
same number of separate units. The cause inside the model was not traced.

Fix: every ratioed mirror is built from repeated nf = 1 units of one size.
Only the input pair, which is not ratioed, uses fingers.

9 Channel lengths above 20 um
=============================

Seen: ngspice stopped with "could not find a valid modelname" for an
nfet_01v8 of L = 40 um.

Cause: the kit's model bins for nfet_01v8 and pfet_01v8 end at L = 20 um.

Fix: the vbn diode and the buffer sink are stacks of two 16/20 um devices.

10 Noise band cut short
=======================

Seen: a 10 Mohm resistor read 4.88 uVrms where 0.5 to 150 Hz gives
4.98 uVrms (tests/test_measures.py).

Cause: ngspice's integrated total stops at the last sweep point below the
upper frequency, 144 Hz at 50 points a decade, so the channel's figure
read about 0.4% low.

Fix: the noise include sweeps to 200 Hz and integrates the density itself,
with the spectrum interpolated at 150 Hz.

11 Unset figures printed as empty lines
=======================================

Seen: settling_us and tail_headroom_mv printed with no value when their
measure failed (tests/test_measures.py).

Cause: a failed measure leaves its vector unset, and echo still prints the
name.

Fix: both includes test the measure and print an Error line in place of
the figure.

12 Common-mode rejection
========================

Seen: cmrr_db of 56.3 at tt (openloop) against the 80 dB stretch row.

Cause: with 20 kohm of degeneration load_a sat at 0.78 V and out1 at
0.72 V, so the pair devices ran at 0.34 V and 0.41 V of VSD. Their output
conductances differed by 0.22 uS, and a common-mode input moved out1.

Tried: M6 of 4/1 um units, which raised out1 and gave 61.7 dB but left A0
at 66.0 dB at ff_hot. A 300/6 um pair, which cut the unity-gain margin to
40 deg (note 7).

Fix: 15.2 kohm of degeneration (three 2/30 um units a side) puts load_a
level with out1 and gives 81.5 dB at tt. Input noise rose from 3.08 to
3.49 uVrms at tt.

13 Settling read from the held sample
=====================================

Seen: settling_us of 20.0 at ss_cold (channel bench), where the plate had
settled in 1.3 us.

Cause: the settling measure searched to the end of the run, and the charge
that the opening switch injects into the held plate at 90 us crossed the
1 mV band.

Fix: the search ends when the switch opens, at 90 us. A test deck with a
disturbance of the held plate covers it (tests/cases/channel_hold.sp).

14 Pair margin at the kit's fs corner
=====================================

Seen: at fs, 1.62 V, 70 C with high passives, the pair kept 34 mV of VSD
above its saturation voltage, and openloop read A0 = 60.9 dB, a UGB of
3.81 MHz and a CMRR of 27 dB (`signoff sim crossings/crossings.toml
openloop --corner fs_1v62_hot_high`). The tail headroom row read 536 mV
there and saw nothing.

Cause: the kit's fs set is the fast extreme of pfet_01v8_lvt and the slow
one of the NMOS. The pair's VSG fell to 0.32 V while load_a stayed at
0.76 V (the lvt mirror's VGS plus 0.15 V across the degeneration at high
resistance), and out1 followed it through VGS6.

Tried, each at that corner on the schematic:

1. A 100/8 um pair of the same area raised VSG and gave 99 mV and 70.5 dB,
   but gm1 fell by a third, the UGB at tt fell to 3.78 MHz, and the tail
   headroom at ss_cold fell to 101 mV. 140/6 and 160/5 um gave 71 and
   55 mV.
2. A 25 uA tail, 10 kohm of degeneration, a 160/5 um pair and 20 kohm
   feedback units gave 91 mV, 68.5 dB and 4.34 MHz, but the unity-gain
   margin fell to 60.6 deg at ff_cold and 59.6 deg at fs, 1.98 V, 0 C, and
   the noise rose to 5.48 uVrms at ff_hot. The 160/5 um pair alone cost
   3 deg at ff_cold (section 15).
3. The 200/4 um pair kept, with the 25 uA tail, 10 kohm of degeneration,
   wider 12/2 um mirror units and eight 7/1 um M6 units, so that load_a
   and out1 both sit lower.

Fix: attempt 3, with Cc raised to 4.4 pF and the feedback units to
20 kohm for second-stage gain. At that corner, on the schematic, the pair
keeps 97 mV, A0 is 70.3 dB and the UGB 4.47 MHz. With amp_input and
trim_dac extracted, `make crossings` reads 94 mV, 70.2 dB and 4.45 MHz. The project row pair_headroom (80 mV) now
holds the margin at every corner, and doc/crossings.rst gives every
crossing.

15 Longer input pair and phase margin
=====================================

Seen: a 160/5 um pair in place of the 200/4 um one cut the unity-gain
margin at ff_cold from 66.7 to 63.7 deg, although the crossover fell from
6.27 to 5.60 MHz (`signoff sim crossings/crossings.toml unity_loop
--corner ff_cold`, each change alone).

Cause: not traced to one node. The longer device runs nearer moderate
inversion, where its gate capacitance and the tail node's load grow.

Fix: the pair stays at 200/4 um, and the pair margin comes from lower
load_a and out1 levels (section 14).

16 Resistor widths the kit cannot draw
======================================

Seen: the degeneration units (2/30 um) and the feedback units (1/30 um)
had widths that res_high_po is not drawn at. Magic's DRC checks only the
minimum width, so a drawn cell would have differed from its schematic
without a DRC error.

Cause: the schematic used the generic res_high_po with a free width.

Fix: every resistor is a width-named kit device (res_high_po_2p85), with
its length rescaled, and tests/test_netlists.py fails on any res_high_po
of another width in the built netlists.

17 DAC linearity at the MSB carry
=================================

Seen: over 20 mismatch samples at tt, the DAC bench read a DNL of up to
0.68 LSB, at the step from code 31 to 32 (`signoff sim signoff/core.toml
dac --corner tt --samples 20 --schematic`). Two samples exceeded the
0.5 LSB first set for the row.

Cause: that step sets the MSB's 32 units against the other 31, so it
carries the mismatch of all 63 units. The model bench's 64 replica units
read a current sigma of 3.7% at tt (note 18), so the step's sigma is
about 8 times that, near 0.29 LSB.

Fix: none in the circuit. The row dac_dnl holds the DAC to 1 LSB, where it
is monotonic and the trimmed residual of LSB/2 plus DNL stays at 1.5 LSB
(0.27 mV at a 0.18 mV LSB), inside the 0.3 mV of the trim row. On the
extracted trim_dac the same 20 samples read at most 0.48 LSB (`signoff run
signoff/core.toml`), and the trim bench's trimmed offsets are within
0.077 mV (`signoff run signoff/preamp.toml`).

18 DAC unit mismatch above its budget
=====================================

Seen: the model bench's replica run gives the 1/8 um DAC unit a current
sigma of 3.72% at tt (`make trim-yield`, doc/records.rst), against the
plan's budget of 2% for the trim step (review finding R3).

Cause: the units carry 15 nA, deep in weak inversion, where a unit's
current moves by gm/I, about 1/(n UT) or 28 per volt, times its VT
mismatch. The 3.7% is therefore about 1.3 mV of VT sigma on the unit's
8 um2, and the 2% budget would need about 3.5 times that area.

Fix: none in the circuit. The budget served the trim row, and the row
holds with margin. Over 10,000 modelled parts with their own drawn DACs
the largest trimmed offset is 0.154 mV, and over 200 seeds on transistors
it is 0.118 mV (`make mismatch-200`), against 0.3 mV. A larger unit would
cost DAC area, which is 5,217 um2 now.

19 Model's input stage off its channel current
==============================================

Seen: the first block-built model read a gain-error difference of 6.06%
at tt (`signoff sim signoff/preamp.toml model --corner tt`), with a
common-mode term of +122 ppm against +57 ppm from the whole amplifier,
while its A0 agreed within 0.27%.

Cause: amp_input was run alone with out1 held, so its mirror diode no
longer carried the 31 DAC units that trim_a feeds into load_a at code 32,
about 0.47 uA of its 12.5 uA. The mirror ran 4% below its channel
current, and its output conductance and common-mode transconductance
moved with it.

Fix: the DAC bench prints the DC currents of trim_a and trim_b at code 32,
and the input stage's run feeds the trim_a current into load_a. The
bench also prints the DC current left at out1 by the three blocks at
their held levels (out1_residual_na), which reads below 0.001 nA at tt
once every block carries its channel current. The difference is now
below 0.0001% at tt.

20 Drain capacitance shielded on one side
=========================================

Seen: in a first redraw of amp_input with the pair's drain tracks in
alternating order, dp2 read 0.105 fF to load_a against 0.005 fF for dp1,
and 2.311 fF to vss against 2.474 fF (7%), from `signoff extract
signoff/core.toml amp_input`.

Cause: the mirror block sat within Magic's 8 um coupling halo of the
lower drain tracks only, so it shielded them and not the upper ones.

Fix: the mirror block starts more than 8 um below the drain tracks, and
its track order was chosen from eight tried for the closest match. Every
coupling of dp1 and dp2 now matches its counterpart within 5% or 0.1 fF,
which tests/test_drain_symmetry.py holds.

21 Sink degeneration on the long stack
======================================

Seen: with res_high_po degeneration put under the earlier 16/20 um sink
stack and vbn diode, vbn rose to 0.95 to 1.0 V, the buffer replica MP7
left saturation, MK kept only 0.20 V above its saturation voltage at
ff_hot, and the unity-gain phase margin fell to 63.7 deg at ff_hot
(unity_loop). Two other trials, a 160/8 um source with a 64/10 um sink
and a 320/4 um source with the same sink, gave 63.5 deg at ff_cold and
63.9 deg at ff_hot.

Cause: the long, narrow stack needed a VGS of about 0.76 V, and the
0.2 V across the degeneration came on top of it. The wider sinks loaded
out1 and x with more capacitance, which moved the buffer's pole down.

Fix: 48/10 um stack units (VGS about 0.66 V) under 8.6 kohm, and a
640/2 um source in weak inversion under 9.5 kohm. The worst unity-gain
margin is 64.8 deg at ff_hot (`signoff run signoff/preamp.toml`).

22 Bias mirror noise at the fs corner
=====================================

Seen: with the buffer bias degenerated, the noise outside amp_input read
1.223 uVrms at fs, 1.62 V, 70 C, high passives (`signoff sim
crossings/crossings.toml noise --corner fs_1v62_hot_high`), against the
project row's 1.2 uVrms, while every CI corner read 0.81 uVrms or less.

Cause: the iref mirror MN0 and MN5 (4/4 um) gave 0.71 and 0.65 uVrms.
Their noise moves vbp and with it the tail current, which reaches the
input through the common-mode gain, and the CMRR is only about 44 dB at
that corner.

Fix: MN0 and MN5 at 8/8 um, and the DAC bias MN8 at 1.8/8 um to keep its
ratio. The same corner reads 0.900 uVrms and tt 0.639 uVrms. The trim
step rose from 0.175 to 0.181 mV.

23 Falling step below the linear output range
=============================================

Seen: the channel bench's falling step (input 50 mV below ref, vout at
0.1 V) reads a closed-loop gain of 9.892 at ff_hot and 9.963 at tt,
against 9.974 and 9.987 for the rising step (`signoff run
signoff/preamp.toml`), and 9.582 at fs, 1.98 V, 70 C with low passives
(`make crossings`).

Cause: the output stage's linear range ends at 0.14 V at tt and 0.18 V at
ff_hot (`make output-range`), where M6 enters triode, so the last part
of a 0.5 V swing below ref is compressed.

Fix: none in the circuit. An NMOS common-source output carrying 90 uA
needs about 0.1 V of VDS to stay saturated, so a wider M6 would move the
end by little, and it would also move VGS6 off the mirror's balance. The
gain row is held at tt, where both signs are met. The datasheet gives
the linear output range as an operating condition, 0.42 V below ref at
the worst sign-off corner. The bench later took its falling gain from a
20 mV step, inside the linear range at every corner, and kept the 50 mV
step for settling (note 25).

24 Output still moving after a late bias current
================================================

Seen: with iref brought up 10 us after the supply, the channel bench's
rest window from 30 to 39 us caught vout still moving, because the
output settled about 15.6 us after iref arrived on the revision before
the buffer's degeneration.

Cause: the rest window was placed for a bias present from time zero.

Fix: the rising step moved from 40 to 50 us, so its rest window starts
after power-up at every corner. Power-up now ends 9.7 to 10.6 us after
iref arrives.

25 Preset plate leaking into the falling levels
===============================================

Seen: with the falling gain read 20 mV below ref, the channel bench gave
9.780 at fs, 1.98 V, 70 C with low passives, 9.980 at fs, 1.62 V, 70 C
with high passives and 9.951 at ff_hot (`signoff sim
crossings/crossings.toml channel` and `signoff sim signoff/preamp.toml
channel`), against 9.855, 10.041 and 9.962 between the same input levels
in the DC sweep of `make output-range`. The rising step agreed within
0.0001 at every corner.

Cause: the plate was preset to vdd from 100 us, through both falling
level windows. With vout at 0.4 V the open transmission gate's low-VT
PMOS has its gate and source at vdd and 1.6 V across it. Its leakage with
the fast PMOS at 70 C raised vout by up to 1.5 mV through the loop's
output resistance. At tt the gain moved by less than 0.0001.

Fix: the vdd preset now runs from 139.1 to 139.9 us, just before the
second connection, and the plate holds its first sample near 1.1 V
through the level windows. Every gain reading then agrees with the sweep
within 0.0001 at the five CI corners and the nine crossings. The settling
times are unchanged except the falling one at ss_1v62_cold_low, which
moved from 0.08 to 0.21 us because its tail runs close to the 1 mV band.

26 Model's untrimmed mean without the pair's own term
====================================================

Seen: the nominal channel (no mismatch) reads an untrimmed offset of
+0.059 mV at ff_hot and -0.752 mV at fs, 1.62 V, 70 C with high passives,
where the model's mean gave -0.163 and -0.310 mV.

Cause: the model took the pair's nominal term as zero. Its MP1 replica
had its drain at out1, while MP2 sits at load_a, 7 to 29 mV away at the
CI corners, so the pair's output conductance leaves a current in out1
that the model never saw.

Fix: the model bench runs a second MP1 replica with its drain at load_a
and enters the difference as the pair's mean. It also reads the nominal
channel's untrimmed offset as the trim bench reads it, and the project
row model_offset holds the model's mean within 0.02 mV of it at every CI
corner. The gap is now 0.0025 mV at worst over the CI corners and
0.006 mV at fs, 1.62 V, 70 C.

27 Latch-up tap distance in amp_output
======================================

Seen: Magic's full rules in `signoff run signoff/core.toml --only drc`
flagged the first drawing of amp_output, where p diffusion in the 80 um
source fingers and n diffusion in the 48 um sink units and in M6 lay more
than 15 um from a tap of the other type.

Cause: the rows had taps only in the rings around them, and the long
fingers reach far from the ring.

Fix: an n-tap stripe of diffusion and local interconnect only, so that
wiring can cross it, runs up every gap of the source row. The sink stacks
spread to a 23.5 um pitch with a p-tap stripe between stacks, and a p-tap
line runs under M6's gate bar.

28 M6 columns at the gate's centre
==================================

Seen: LVS of the first amp_output failed at M6, with metal 1 spacing
errors in the same place.

Cause: the script placed M6's source and drain columns at half the
device length from its centre, written as an integer division in Tcl,
which gave 0.

Fix: the offset is divided by 2.0. The M6 fault's patch sets the same
length to 0.15 um, and its copy of the layout passed DRC and LVS.

29 Metal 3 area at Cc's top plate link
======================================

Seen: Magic flagged a metal 3 area of 0.16 um2 against the 0.24 um2
minimum in amp_output.

Cause: the via stack that takes x from metal 2 through metal 3 to Cc's
metal 4 link left only the via's own metal 3 square.

Fix: a 0.5 um square of metal 3 around the stack.

30 Network ratio read from a lost plot
======================================

Seen: the first network_ratio measure printed no ratio, because the
vectors of its first operating point were gone when it read the second.

Cause: every op in ngspice opens a new plot, and the first point's
vectors were read from the current one.

Fix: the measure keeps each operating point's plot name and reads each
level from its own plot, as the DAC measure does.

31 Model's buffer term on the extracted amp_output
=================================================

Seen: with amp_output simulated from its layout, `make crossings` read
the model_offset figure outside 0.02 mV at six of the nine crossings,
-0.052 mV at sf, 1.98 V, 70 C with low passives and +0.038 mV at fs,
1.62 V, 70 C with high passives, and -0.0127 mV at ss_hot in CI, against
0.0078 mV at worst before. The channel's own untrimmed offset had moved
by less than 0.001 mV.

Cause: the model took the buffer's nominal term from copies of the
schematic's groups, where MS and MP6 are single devices of eight
fingers. Magic extracts them as eight separate 80/2 um devices, and the
simulator gives the eight-finger device 0.087% more current than eight
separate fingers at the same bias (fs corner, 70 C). The channel's vbn
came out 0.1 mV lower than the copies assumed, which moved the
copies' sink current by up to 9 nA.

Fix: a first attempt drew MS and MP6 in the schematic as 40 single
fingers each, as extracted. It brought the worst gap to 0.010 mV, but
the mismatch replica deck grew to 7,300 instances and about 6.8 GB, and
parallel model runs were ended by the system for lack of memory. The
schematic keeps its eight-finger devices, and the model now takes the
buffer's nominal term from amp_output alone at the channel's rest, the
DC current its sink draws from out1 beyond its source. The gap is now
0.0078 mV at worst over the five CI corners and the nine crossings. The
copies still give the buffer's sigma, and their nominal term is printed
as buffer_replica_mean_na.

32 Chopper driver leakage at ff_hot
===================================

Seen: the first chopper driver, built from 0.15 um devices throughout,
drew 481 nW at ff_hot against 9 to 30 nW at the other CI corners, in a
deck of the driver alone with chop at 4 kHz and the three choppers as
its load, run with ngspice at each corner outside signoff.

Cause: a pfet_01v8 of 2/0.15 um with its gate at its source passes
55 nA at ff_hot, and the output stages' pfets were of that size. Its
leakage falls to 31 pA at 0.2 um.

Fix: every pfet of the driver is at least 0.2 um long. The driver bench
reads 4.8 to 9.1 nW over the CI corners (`signoff sim
checks/chopped_checks.toml chop_driver`).

33 Driver edges read between time steps
=======================================

Seen: a deck of the driver alone read an overlap of 1.47 ns at tt with
ngspice's default time-step control, against 1.96 ns from a run of the
same circuit at 10 ps steps. With trtol at 1, the driver bench's
fall-edge figures then came out in steps of exactly 0.1 ns (`signoff sim
checks/chopped_checks.toml chop_driver`).

Cause: the 400 us transient lets the step grow across the edges' tails,
where the 90% crossing sits. meas also keeps an absolute time to seven
digits, which is 0.1 ns at 135 us.

Fix: the bench sets trtol to 1 and takes each gap and overlap as one
trig-targ difference. Its figures agree with a 10 ps run within 0.02 ns
at tt and ff_cold.

34 False input current from trapezoidal ringing
===============================================

Seen: the first chopped transient read a mean input current of 9.6 nA
in phase 1 and -1.5 nA in phase 2 between chopper edges, with vin still
at 0.600018 V, at tt with a provisional chopper of four plain switches (`signoff sim
signoff/chopped.toml chopped_channel --corner tt`).

Cause: the gate chopper charges a pair gate in a few ns, far below the
0.2 us step between edges, and the trapezoidal rule rings on that time
constant. The ringing current does not average out over a half-period.

Fix: the chopped transients use Gear's rule (benches/chopped_board.inc).
The quiet-half current fell to 2.4 pA at once.

35 Input current from gmin at the switch junctions
==================================================

Seen: with Gear's rule, 7.2 pA still flowed into vin between edges at tt,
0.6 pA for each of the twelve switch junctions on vin and the gate it
connects (an operating point of the chopped channel held in phase 1,
`show` of the gate chopper's devices).

Cause: ngspice places its gmin of 1 pS across every junction, so 0.6 V
of reverse bias reads as 0.6 pA whatever the junction's size.

Fix: the chopped transients set gmin to 1e-15 S. The quiet current is
then 0.057 pA at 27 C and 5.5 pA at 70 C, the kit's own junction
leakage.

36 Charge pumped into vin through the feedback tap
==================================================

Seen: the chopped channel drew 21 to 36 pA into vin at the five CI
corners with the real chopper and driver, 2.3 to 3.0 fC at each chopper
edge (`signoff sim signoff/chopped.toml chopped_channel`, gmin as in note
35). Across the coupling network's 10 Mohm that made -200 to -430 uV,
against the 50 uV row.

Cause: at each edge the gate chopper moves each pair gate from one input
to the other. vin is held by the coupling capacitor, while fb sits behind
the network's 18 kohm and settles in tens of ns, so the charge that each
gate carries across the edge is not returned in full. Narrowing the gate
switches from 6 to 1 um left the current unchanged, while a capacitor
from fb to ground (3 or 20 pF) cut it to 6 pA, and a 1 pF capacitor from
fb to sense to 5.6 pA, in scratch runs at tt.

Fix: a 1 pF MIM lead capacitor joins fb to sense in the chopped channel.
It adds a zero at 0.9 MHz, and the gain-of-10 margin rose to 104 deg or
more. What remains is the junction leakage at 70 C and 2 C f times the
channel's untrimmed offset at code 32 (1.5 fC an edge at ss_hot, where
that offset is -0.46 mV).

37 Network offset across the bias resistor
=========================================

Seen: with the lead capacitor, the network offset at 10 Mohm read -10.6
to -176 uV at the CI corners, four of five beyond 50 uV, the worst at
ss_hot with 17.6 pA (`signoff sim signoff/chopped.toml chopped_channel`).
At 2.2 Mohm the CI corners held, but the review of the chopped channel
read 31.9 pA and -70 uV at fs, 1.62 V, 70 C with high passives.

Cause: the kit's junction leakage of the switches on vin (5.5 pA at
70 C), and a current of 2 C f times the channel's untrimmed offset at
code 32, which is -0.95 mV at that fs corner.

Fix: the largest bias resistance that the datasheet allows is 1 Mohm,
with 318 nF for the 0.5 Hz corner (benches/coupling_network.inc). The
three attempts on this row were the first cut at 10 Mohm (-203 to
-430 uV), the lead capacitor with gmin set right, still at 10 Mohm
(-10.6 to -176 uV), and 2.2 Mohm, which held at the CI corners (-2.2 to
-38.8 uV) but not at the fs corner. The figures at 1 Mohm are in
doc/design.rst section 7.4.

38 Sample window ending on the chopper edge
===========================================

Seen: the first chop_clock let sample fall on the clock edge that moves
chop. vout dipped 4 to 5 mV within 2 ns and 13 to 17 mV within 5 ns of
that edge, at tt and at the fs and sf corners at 1.62 V and 70 C, so a
SAR whose switch opens a few ns after sample falls would take 0.15 to
0.55 mV of error at the input into its average. This was found in the
review of the chopped channel, from the chopped_channel runs.

Cause: the drain choppers' overlap lifts out1 and load_a by about 40 mV
together, and the gate chopper's dead time pulls fb down, both within
the first 4 ns after an edge. The window levels were taken as means and
did not show it.

Fix: sample now falls one clock (0.98 us) ahead of each chopper edge,
and the chopped transient holds vout 5 ns after sample falls within 1 mV
of its window's level (row chopped_sample_end).

39 Peak of the buffer's inner loop above the crossover
=======================================================

Seen: with vin on the reference source itself in place of 10 kohm, the
unity-gain loop gain crossed 0 dB three times. On the extracted cells
phase_margin read 5.9 deg at tt, -6.7 deg at ss_cold and -2.5 deg at
ss_hot (unity_loop), and 1 kohm in series with vin read -14.7 deg at
ss_cold (unity_source). The loop gain stayed within 2 dB of 0 dB from 10
to 20 MHz and peaked 1 to 2 dB above it near 30 MHz. The 10 kohm of the
earlier benches, with the pair's 1.3 pF of gate capacitance, made a pole
near 12 MHz at the gate that held the peak below 0 dB.

Cause: the buffer's inner loop (vout through Cc to x, MB to out1, M6 back
to vout) had too little damping. Above gm_cb/(2 pi (Cc + Cx)), 13 MHz,
the loop gain flattens at about gm1/gm_cb, and the inner loop's complex
poles near 30 MHz peak on top of that level. gm_cb was 2.3 gm1 against
the plan's 4 gm1, and the 3.2 mm of MS drain on x, about 0.8 pF of
junction, pulled the flat level up further. With MS as an ideal source
the peak sat 0.1 dB under 0 dB at tt, so no capacitance at x alone could
mend it.

Fix: the buffer runs at 37 uA (gm_cb = 3.5 gm1) from MB units of
20/0.35 um, and M7 drops from 18 to 12 units, so the supply current
stays at 172 uA. MS and MP6 are 480/4 um units in 80 um fingers, which
put 25% less drain on x, and their flicker area holds the noise outside
amp_input to 1.03 uVrms at ff_hot. The sink's resistors take 0.3 V for
the same reason. Extracted, the follower now crosses once at every
corner, with 75.1 to 90.1 deg at the CI corners (`signoff run
signoff/preamp.toml`). Scratch runs of the same follower's loop gain on
the extracted cells put it at least 6.0 dB under 0 dB wherever its phase
is within 20 deg of -180 deg, the least at ss_cold, over the CI corners,
the crossings of section 2 of doc/crossings.rst and tt and ss at 1.62 and
1.98 V, 0 and 70 C. The buffer's larger current costs noise (1.03
against 0.79 uVrms outside amp_input at ff_hot), drift (the nominal
part's trimmed offset moves by -0.15 mV from 27 to 70 C at tt, against
-0.06 mV, and one of the 20 trimmed seeds reads -0.306 mV at 70 C) and
the chopped mode's untrimmed sigma (0.38 against 0.17 mV), because the
source-to-sink difference at out1 scales with it.

Three cuts failed on the way, each in scratch runs on the schematic of
amp_output with the other cells extracted. Moving 50 uA from M7 into the
buffer (46 uA, MS at 320/2 um) gave 9.2 to 9.9 dB of gain margin, but
1.85 uVrms outside amp_input at ff_hot (noise bench). A pfet_01v8_lvt MS
with 0.4 V of degeneration halved that noise, but its VSD fell 29 mV
short of saturation at fs, 1.62 V, 0 C, because the low-VT device leaves
less of vbp for the drain. MS at 480/8 um held the noise at 0.95 uVrms,
but its 38,400 um2 of gate with MP6 on vbp slowed the power-up from 10
to 28.5 us, so the channel bench read its rest level unsettled and a
falling gain of 9.891 at tt.
