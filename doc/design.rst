.. ----------------------------------------------------------------------
.. design.rst  circuit design and sizing of the channel
.. ----------------------------------------------------------------------

=====================================
autumn-preamp circuit design
=====================================

1 Circuit
=========

The channel is a two-stage CMOS amplifier in a non-inverting gain-of-10
loop. A pfet_01v8_lvt input pair drives a degenerated NMOS mirror, and the
second stage is an NMOS common source (M6) with a PMOS current source (M7).
The Miller capacitor Cc returns from vout through a separate PMOS
common-gate buffer (MB) to out1, following the current-buffer compensation
of *Two-stage CMOS op-amp as a universal sensor pre-amplifier*, Figure 3.
The buffer has its own PMOS source (MS) into node x and an NMOS sink
(MK, ML) at out1, and the sink is biased from a replica of the source, so
the two currents track across corners.

A 6-bit current DAC steers 63 unit currents between the two sides of the
mirror. Each bit's weight goes to trim_a (the diode side) while the bit is
0 and to trim_b (out1) while it is 1, so the total DAC current is the same
at every code and a higher code lowers vout. The feedback network is ten
equal res_high_po_2p85 units, nine from sense to fb and one from fb to ref.

The bias mirror takes the bench current (5 uA into iref) and makes two
bias lines: vbp for every PMOS source and vbt for the DAC units. The
buffer sink's gate line vbn is made inside amp_output from vbp, by
full-current replicas of the buffer placed beside the devices that they
copy. No block is self-biased, so the channel needs no start-up circuit.

2 Ports
=======

The ports of preamp_channel are listed in the following table.

========== ========= ==================================================
Port       Direction Use
========== ========= ==================================================
vdd        supply    1.62 V to 1.98 V
vss        supply    ground
iref       input     5 uA bench current, sourced from vdd
ref        input     0.6 V reference, input common mode and network foot
vin        input     AC-coupled electrode signal
vout       output    amplifier output, drives the sampling switch
sense      input     top of the feedback network
trim0-5    input     trim code, trim5 is the MSB, static CMOS levels
========== ========= ==================================================

sense must join vout on the amplifier's side of the SAR's sampling switch,
never on the sampling capacitor's plate. With sense on the plate the loop
opens whenever the switch opens for conversion, vout runs to the rail and
the network discharges the held sample. Every bench ties sense this way,
and the channel bench holds vout to within 2 mV while the switch is open
(row sense_ahead_of_switch).

amp_input brings the pair's drains and the mirror's drains out apart, so
that a chopped amplifier can place its switches between them. In the
static channel preamp_amp joins dp1 and dm2 as out1, and dp2, dm1 and
load_a as load_a. The ports of amp_input are listed in the following
table.

========== ========= ==================================================
Port       Direction Use
========== ========= ==================================================
vdd        supply    tail source
vss        supply    mirror, degeneration and substrate
vbp        input     tail bias
inp        input     gate of MP1
inn        input     gate of MP2
dp1        inout     drain of MP1
dp2        inout     drain of MP2
dm1        inout     drain of MN1, the mirror's diode side
dm2        inout     drain of MN2, the mirror's output side
load_a     inout     gates of MN1 and MN2
========== ========= ==================================================

The ports of bias_mirror are listed in the following table.

========== ========= ==================================================
Port       Direction Use
========== ========= ==================================================
vdd        supply    vbp and vbt diodes
vss        supply    iref mirror, MN8 and substrate
iref       input     5 uA bench current
vbp        output    gate line of every PMOS source
vbt        output    gate line of the DAC units
========== ========= ==================================================

The ports of amp_output are listed in the following table. Its node vbn,
the buffer sink's gate, is internal.

========== ========= ==================================================
Port       Direction Use
========== ========= ==================================================
vdd        supply    M7, the buffer source and its replica
vss        supply    M6, the sink and its replica, gates of MB and MP7
vbp        input     gates of M7, MS and MP6
out1       input     gate of M6, drain of MB and MK
vout       output    amplifier output, drains of M6 and M7
========== ========= ==================================================

3 Sizing
========

The sizes follow from the budgets below, at tt, 1.8 V and 27 C. Each leaf
schematic carries the reason for each size beside the device. Figures
quoted from `make op-point` and `make pair-op` are schematic operating
points. Figures quoted from a bench come from `signoff run
signoff/preamp.toml` on this revision, with every cell extracted, and
name the bench and corner.

3.1 Input pair
--------------

The pair is sized for offset first. With A_VT of about 10.9 mV um for
pfet_01v8_lvt, a 200/4 um device (800 um2) gives

    sigma(VT) = A_VT / sqrt(W L) = 0.39 mV per device, 0.54 mV for the pair.

The tail carries 25 uA in five 20/4 um units. At 12.6 uA per side the
device sits near weak inversion, with gm1 = 167 uS and VSG = 0.541 V
(`make op-point`). The wide, short device keeps VSG, and with it the tail
voltage, low.

R1 is checked with one operating point of a pair device at ss, 1.62 V and
0 C, the gate at 0.65 V. The 200/4 um device at 12.5 uA (`make pair-op`)
gives VSG = 0.668 V, VT = 0.592 V and gm = 182 uS, and leaves the tail
0.302 V.

The pair's own margin is tightest at the kit's fs corner, where the
pfet_01v8_lvt is at its fast extreme and the NMOS mirror and M6 at their
slow one. The openloop bench prints the smaller side's VSD less its
saturation voltage (pair_headroom_mv), and the project row pair_headroom
holds it to 80 mV at every corner. It reads 215 mV at ff_hot, and 94 mV at
fs, 1.62 V, 70 C with high passives (section 2 of doc/crossings.rst).

3.2 Mirror load
---------------

NMOS flicker noise dominates the input noise of a plain mirror, and the
large devices that quieten it put a pole-zero doublet near the unity-gain
frequency (R5). The mirror is therefore degenerated. Each side is a
nfet_01v8_lvt pair of 12/2 um units over two res_high_po_2p85 units of
42.3 um (10.0 kohm with the kit model's 113.6 ohm per um and 130 ohm
ends), so with gm3 = 222 uS for the two units of a side

    g_eff = 1 / (R + 1/gm3) = 1 / (10.0k + 4.5k) = 69 uS,

and the input-referred mirror noise falls by (g_eff/gm3)^2 against the
plain mirror of the same devices.

The low-VT device and the degeneration together put load_a at 0.677 V,
level with out1 at 0.684 V, which VGS6 sets (`make op-point`). The pair
devices then see nearly equal VSD, so their output conductances match and
a common-mode input leaves out1 still. openloop at tt reads a CMRR of
85.7 dB. The degeneration was 15.2 kohm until the pair margin at the fs
corner was found short (section 14 of doc/failures.rst).

3.3 Output stage
----------------

M7 is 12 units of the 5 uA PMOS unit (61 uA), and M6 is eight 4.7/1 um
devices, so that VGS6 holds out1 near load_a. With gm6 = 0.90 mS and the
201 kohm network in the load (`make op-point`),

    A2 = gm6 / (gds6 + gds7 + 1/201k) = 0.90 mS / 11.4 uS = 38 dB at tt.

openloop reads A0 = 78.7 dB at tt and 73.7 dB at ff_hot (`signoff run
signoff/preamp.toml`). The stage carries no more current than that,
because a larger gm6 raises the peak of the buffer's inner loop
(section 3.4).

3.4 Compensation
----------------

Cc is a 47 x 47 um cap_mim_m3_1 (4.4 pF), from

    UGB = gm1 / (2 pi Cc) = 167 uS / (2 pi 4.4 pF) = 6.0 MHz at tt,

against 6.00 MHz read by openloop at tt and 5.13 MHz at ss_hot.

The common-gate buffer is five 20/0.35 um pfet_01v8 with their gate at
vss, so x rests at their own VSG (0.963 V at tt). They carry 37 uA, and
gm_cb = 592 uS = 3.5 gm1 (`make op-point`), near the 4 gm1 of the plan's
budget.

Cc, MB and M6 form an inner loop, from vout through Cc to x, through MB to
out1 and through M6 back to vout. Above gm_cb / (2 pi (Cc + Cx)), about
20 MHz, the unity-gain loop gain stops falling and flattens near
gm1/gm_cb, and the inner loop's complex poles peak on top of that level
near 30 MHz. The peak must stay well under 0 dB, so gm_cb is made large
against gm1, the capacitance on x small, and gm6 no larger than the
output needs. x carries the drains of MS, the gates and well of MB and
Cc's top plate. MB is short, and MS is drawn in 80 um fingers with 2.4 mm
of drain width in all. In scratch runs of the follower's loop gain on the
extracted cells, the loop gain stays at least 6.0 dB under 0 dB wherever
its phase lies within 20 deg of -180 deg, the least at ss_cold (note 39
of doc/failures.rst).

The loop benches drive vin from the reference source itself. A source
resistance, with the pair's 1.3 pF of gate capacitance, is a low-pass
filter at the non-inverting gate, which lowers the loop gain above a few
MHz and would hide that peak. The project row phase_margin_source holds
the margin with 1 kohm in series with vin (unity_source), where it reads
72.4 deg at ff_hot. With 10 kohm in series the filter's pole falls near
the crossover and takes about 20 deg from the margin, which then reads
55.3 deg at ff_hot on the schematic (`signoff sim signoff/preamp.toml
unity_source --schematic --at rsource=10k`).

With amp_output extracted, the unity-gain margin at ff_hot reads 75.1 deg
against 78.4 deg on the schematic.

3.5 Buffer bias
---------------

The buffer's 37 uA crosses out1, so its source and sink must match (R9)
and must be quiet. Each of the four groups that carry it is degenerated
as the mirror is, with res_high_po_2p85 units in its sources. The
following table gives the groups.

============ ============================ ===================================
Group        Devices                      Degeneration
============ ============================ ===================================
Source       MS, five 480/4 um pfet_01v8, RS0, RS1 from vdd to sx, 71 um
             six fingers each, gate vbp   each (8.3 kohm), in parallel
Sink         MK over ML, five stacks of   RK0, RK1 from kx to vss, 140 um
             two 48/10 um nfet_01v8       each (16.2 kohm), in parallel
Replica      MP6, as MS                   RP0, RP1 from vdd to px, as RS
vbn diode    MN6 over MN7, as MK and ML   RN0, RN1 from nx to vss, as RK
============ ============================ ===================================

The replicas are placed in amp_output with the groups that copy them.
Their currents follow the ratio of the degeneration resistors, because
gm R is near 3, so a gradient between two cells would leave a current in
out1 that no mismatch run sees. In one cell each replica can be drawn
interleaved with its copy.

The source's gate sits at vbp, so its degeneration must come out of the
1.201 V of VSG that vbp gives. The wide device runs near weak inversion
at 7.38 uA (VSG = 1.049 V, `make op-point`), which leaves 0.15 V for the
resistors and

    gm R = 5 x 129.5 uS x 4.17 kohm = 2.7,

so the source's flicker current falls by about (1 + gm R)^2 = 14 against
an undegenerated device of the same gm. Its width is held to 480 um a unit
by the capacitance that its drains put on x (section 3.4), and its length
of 4 um gives the flicker area that the noise row needs. The source's and
the replica's gates put 19,200 um2 on vbp, which the 5 uA of iref charges
at power-up (section 8.4 of doc/datasheet.rst). The sink sets its own gate
through the vbn diode, and its resistors take 0.30 V, which holds its
flicker current down at the buffer's current. The stacks are 48 um wide,
so that MK keeps 0.23 V of VDS above its saturation voltage at tt over RK,
and out1 carries little extra capacitance. Each unit pair is long enough
that its mismatch (2.06 % um over the root of its area in the kit model)
stays near 0.07 %.

The vbn diode is a full-current replica, each group sized as its
counterpart in the buffer, with MP7 (five buffer devices) setting MP6's
VSD. The 0.30 V across RN raises vbn to 1.05 V at tt, above x, so MP7
runs 0.07 to 0.20 V short of its saturation voltage at the CI corners and
0.26 V short at fs and 70 C, and xr sits above x. MP6 still keeps at
least 0.28 V of VSD above its own saturation voltage, and MS runs 0.01 to
0.08% above MP6 (0.11% at fs, 1.62 V, 70 C). MK also sees 0.34 V of VDS
against MN6's 0.71 V, so the sink copies its replica 0.15 to 0.18% low at
every corner. Together the source runs 0.17 to 0.24% above the sink at
the CI corners, 0.41 mV at the input at tt, which the trim removes at
27 C. The difference grows by 19 nA from 27 to 70 C at tt, as MP7 goes
further from saturation and MK's VDS falls, and that is most of a
trimmed part's drift when hot (section 8.3 of doc/datasheet.rst). A
replica at a fifth of the current cost less power, but its own noise
reached out1 multiplied by 25 (section 1 of doc/failures.rst).

The source current follows the resistors. Operating points of the
channel at the CI corners, run on the netlists of this revision with the
other cells extracted, give 6.38 uA a unit at ss_cold and 8.82 uA at
ff_hot against 7.38 uA at tt, and gm_cb follows (560 uS at ss_cold,
625 uS at ff_hot). The sink copies the same replica, so out1 stays
balanced at every corner. In those runs MS keeps at least 0.39 V of VSD
above its saturation voltage (ss_cold), MK at least 0.15 V (ff_hot) and
MB at least 0.13 V, which falls to 0.04 V at fs, 1.62 V, 70 C, where the
fast PMOS lowers x.

The noise bench prints the input noise of every source outside
amp_input at code 32 (noise_rest_uvrms), the floor that a chopped variant
would keep. The project row noise_outside_input holds it to 1.2 uVrms at
every corner. It is read at code 32 because a trimmed part sits near
midscale (the 20 seeds of the trim bench land on codes 20 to 39), where
the noise of vbt cancels between the DAC's outputs. At codes 0 and 63 the
same figure reads 1.21 uVrms at tt and 1.42 uVrms at ff_hot, and at
codes 16 and 47 about 1.13 uVrms at ff_hot (scratch runs of the noise
bench's split, extracted). The following table gives it with its largest
parts at tt, from `signoff sim signoff/preamp.toml noise --schematic
--corner tt`.

=========================== ============
Source                      uVrms
=========================== ============
MS (source)                 0.38
MP6 (replica source)        0.38
MN6 (vbn diode, upper)      0.32
MK (sink, upper)            0.31
ML, MN7 (lower halves)      0.16 each
Feedback network, fb to ref 0.20
MU5 (DAC, MSB units)        0.12
MN0, MN5 (iref mirror)      0.07, 0.06
Everything outside          0.81
amp_input (pair and mirror) 2.81
=========================== ============

Each buffer group's noise current grows with the buffer current over its
degeneration voltage, so the 37 uA that the compensation needs (section
3.4) is paid for here, and the resistors and MS's length are set to hold
the row.

The figure outside amp_input reads 0.68 to 1.03 uVrms over the five CI
corners, the highest at ff_hot, and 1.12 uVrms at worst over the crossing
corners (fs, 1.98 V, 70 C with low passives, doc/crossings.rst). At the
fs corners the iref mirror's noise also reaches the input through a CMRR
of 41 to 44 dB, and MN0 and MN5 are 8/8 um for that reason (section 22
of doc/failures.rst).

When the sampling switch connects a plate at 0 V, vout dips and Cc
carries the dip onto x, which is also the buffer's n-well. The channel
bench prints the lowest x in that event (x_min_mv), and the project row
buffer_well holds it above -300 mV, short of forward-biasing the well.
It reads 177 mV at ff_hot (`signoff run signoff/preamp.toml`).

3.6 Trim DAC
------------

The DAC units are 1/8 um pfet_01v8 at 15.2 nA (vbt, 64 units in the
diode, `make op-point`). One step moves 2 Iu at out1, so the input-referred
step is

    LSB = 2 Iu / gm1 = 30.4 nA / 167 uS = 0.18 mV,

and the half-range is 31.5 LSB, about 5.5 mV. The residual after the
bracketing search is LSB/2 plus DNL.

3.7 Feedback network
--------------------

Each unit is res_high_po_2p85 of 174 um, 20.0 kohm from the kit model's
sheet and end resistances. The network loads vout with 200 kohm and
presents 18 kohm at fb. The gain is set by the unit count, 10 with the
reference's 10 ohm source. The wide units keep the gain's spread over
mismatch small, and the project row gain_spread holds its 3 sigma within
9.9 to 10.1 over the trim bench's 20 samples.

4 Operating point
=================

The following figures are the channel at rest at tt on the schematic, from
`make op-point`. Supply current is 172 uA, 0.310 mW.

=========== ======= ======= ======= ======= ===================
Device      Id (uA) gm (uS) VGS (V) VDS (V) Vdsat (V)
=========== ======= ======= ======= ======= ===================
MP1 (pair)  12.6    167     0.541   0.454   0.107
MN1 unit    6.59    111     0.546   0.546   0.091
M6 unit     7.63    112     0.687   0.595   0.110
M7 unit     5.09    53.2    1.201   1.204   0.158
MB unit     7.38    118     0.963   0.275   0.080
MS unit     7.38    129     1.049   0.685   0.060
MK unit     7.37    114     0.708   0.345   0.114
MU unit     0.0152  0.25    0.968   0.860   0.073
=========== ======= ======= ======= ======= ===================

Magnitudes are given for PMOS devices.

5 Port from 0.25 um
===================

The design is ported from *Two-stage CMOS op-amp as a universal sensor
pre-amplifier*, section IV and Table 2, which used L = 0.5 um throughout,
Cc = 2 pF with CL = 10 pF and a 2.5/0.5 um pair at 2.5 V. The following
table gives what changed and why.

============== ============== ================ ===========================================
Quantity       0.25 um design autumn-preamp    Reason
============== ============== ================ ===========================================
Supply         2.5 V          1.8 V (1.62 min) SKY130 core devices
Input pair     2.5/0.5 um     200/4 um lvt     offset (A_VT), headroom at 1.62 V (R1)
Lengths        0.5 um         0.5 to 10 um     set per role: flicker, matching, gain
Cc / CL        0.2            0.44             Cc from UGB = gm1/(2 pi Cc), not the Miller rule
Mirror         plain          degenerated lvt  flicker against the mirror doublet (R5)
============== ============== ================ ===========================================

6 Layout
========

Every cell is drawn by a Magic script in layout/, which places the kit's
own device generators in the matched patterns and wires them with
explicit paths. The scripts share their painting, via, track and tap
procedures from layout/paint.tcl, except trim_dac's, which keeps its
own. `make layout` writes their GDS into build/layout, and
`make pictures` draws doc/CELL.png from it. The following table gives the
five cells from `signoff run signoff/core.toml` on this revision.

================= =============== ========== ============== =====
Cell              Size (um)       Area (um2) Wiring (fF)    LVS
================= =============== ========== ============== =====
bias_mirror       115.0 x 40.4    4,643      593            match
amp_input         158.7 x 80.8    12,817     882            match
amp_output        445.1 x 188.6   84,113     6,033          match
trim_dac          104.3 x 50.0    5,217      1,051          match
feedback_network  46.0 x 184.1    8,463      22             match
================= =============== ========== ============== =====

The wiring figure is the extracted capacitance of the cell's nets. The
channel simulates every cell from its extracted netlist, and spice/ keeps
only the estimated wire loads between cells.

In amp_input the two pair devices are drawn as 20 fingers of 10/4 um
each, in two rows of ABBA and BAAB order, so both share one centroid. A
dummy finger on the tail closes each row end. The pair sits in one n-well
tied to the tail by a tap ring, and that well's 0.40 pF to the substrate
is part of the extracted tail node. A p+ substrate ring surrounds the
well, strapped to the mirror's ring. The drain tracks run tail, dp1, dp2
under the lower pair row and tail, dp2, dp1 under the upper one, so each
drain sees the same neighbours, and tests/test_drain_symmetry.py holds
every coupling of dp1 within 5% (or 0.1 fF) of dp2's mirrored one on the
extracted netlist. The five tail units sit beside the pair in an n-well
on vdd. The mirror row (dummy, MN1, MN2, MN2, MN1, dummy) and the
degeneration resistors (dummy, RA0, RB0, RB1, RA1, dummy) sit below,
inside one substrate tap ring, more than 8 um from the pair's drain
tracks so that they shield neither. The four drains rise in metal 3 to
labelled ports, and the internal nets tail, sa, sb, sa1 and sb1 are
labelled, so benches can probe them in the extracted netlist.

In trim_dac the 63 unit sources fill a 7 x 9 core, with the LSB unit at
its centre and every bit's units placed symmetrically about it, so all
six bits share the array's centroid. A ring of 36 dummy units surrounds
the core. The steering pairs and the bit inverters sit to the right of
the array, and two n-tap lines cross the array at rows placed
symmetrically about its centre.

In bias_mirror the 64 vbt diode units, the same 1/8 um device as the
DAC's units, fill 8 rows of 8 in one orientation, with a dummy at each
row end, and the vbp diode MP5 stands between two 20/4 um dummies in the
same n-well, which an n-tap ring ties to vdd. The NMOS mirror row below
is dummy, MN0, MN5, dummy, narrow dummy, MN8, narrow dummy, so each
device has neighbours of its own width. A p-tap ring surrounds the cell.

In amp_output the buffer's source MS and its replica MP6 share one row of
units of six 80/4 um fingers, in the order D A B B A A B B A A B D (A for
MS, B for MP6), inside an n-well on vdd. Every finger lies within
15 um of an n-tap, so a tap stripe of diffusion and local interconnect
runs up each gap between units. Their degeneration resistors lie across
the block in the order D RS0 RP0 RP1 RS1 D, and the sink's in the order D
RK0 RN0 RN1 RK1 D, so each pair of groups shares one centroid. The sink
row holds the stacks MK over ML and MN6 over MN7 in the order D N K K N N
K K N N K D, with a p-tap stripe between stacks. The five-against-five
groups cannot share a centroid in one row, and their centroids lie 4 um
(source) and 4.7 um (sink) apart; the cell's row buffer_balance holds the
resulting source less sink current. MB and MP7 stand side by side, each
group in its own n-well tied to its source (x and xr). M7's twelve
units form one row with a dummy at each end, above Cc, and M6's eight
units one row with a dummy at each end, below it. Cc's bottom plate
(metal 3) is strapped to M6's and M7's drain tracks on vout, and its top
plate reaches x through a short metal 4 link from MB's source line. The
internal nets x, xr, vbn, sx, px, kx, nx, k_mid and vbn_mid are labelled,
so benches and the model can probe them in the extracted netlist. out1
keeps a free track pitch from k_mid, which took its coupling from 14.1 to
6.9 fF, and its whole wiring inside the cell is 111 fF.

Magic adds the metal 3 to metal 4 overlap capacitance under Cc's plates,
0.193 pF from x to vout, although the kit's cap_mim_m3_1 model already
holds the plate capacitance, so the extracted Cc reads about 4% high.
That raises the unity-gain phase margin and lowers the UGB. `make
plate-check` reruns the loop benches at the sign-off corners from a copy
of the extraction without that one coupling (checks/plate.toml): the
unity-gain phase margin is then 73.3 deg at ff_hot against 75.1 deg, and
the UGB 5.34 MHz at ss_hot against 5.13 MHz, so every row holds either
way.

In feedback_network the ten units and two end dummies stand side by
side at 3.5 um in one orientation, in the order D R3 R2 R1 R0 R9 R8 R7 R6
R5 R4 D, so R9 (fb to ref) sits in the middle of the nine series units.
sense and ref are on the top heads and fb on the bottom heads, 176 um
apart, and the cell's row network_ratio holds the ratio over 20 samples.

7 Chopped channel
=================

The chopped channel (spice/preamp_channel_chopped.spice) is the same
amplifier with three choppers around amp_input, a phase driver and the
clock logic chop_clock. The gate chopper swaps vin and fb between the
pair's gates, the pair's drain chopper swaps dp1 and dp2 between out1 and
load_a, and the mirror's drain chopper swaps dm1 and dm2 between load_a
and out1. The device whose gate is on vin always drives out1, so the
signal is demodulated at out1, while the pair's and the mirror's offset
and flicker noise reach out1 as a square wave at 4 kHz. The trim DAC,
the buffer and the second stage join after the demodulators and stay
unchopped. With chop_en low the driver holds phase 1, and the channel is
the static one with a switch in series with each pair and mirror drain.

The following table gives the connections in each phase.

======= ======================== ===================== =====================
Phase   Gate chopper             Pair drains           Mirror drains
======= ======================== ===================== =====================
1       vin to inp, fb to inn    dp1 to out1           dm1 to load_a (diode)
                                 dp2 to load_a         dm2 to out1
2       vin to inn, fb to inp    dp1 to load_a         dm1 to out1
                                 dp2 to out1           dm2 to load_a (diode)
======= ======================== ===================== =====================

7.1 Ports
---------

preamp_channel_chopped has the static channel's ports and two more.

=========  ========= ===================================================
Port       Direction Use
=========  ========= ===================================================
chop       input     chopper phase from chop_clock, high for phase 2
chop_en    input     chopping enable, low holds phase 1
=========  ========= ===================================================

chop_clock (rtl/chop_clock.sv) runs from the system clock. Its ports
are given below.

=========  ========= ===================================================
Port       Direction Use
=========  ========= ===================================================
clk        input     1.024 MHz system clock
rst_n      input     asynchronous reset, active low
chop_en    input     chopping enable, read at half-period boundaries
chop       output    to the driver, high in phase-2 halves while chopping
sample     output    SAR window, 93.75 us to one clock before each edge
phase      output    high in every second half-period, in both modes
=========  ========= ===================================================

7.2 Timing
----------

A chopping period is DIVIDE = 256 clock cycles (250 us, 4 kHz), and
each half-period is 128 cycles. The first half-period starts at the
release of rst_n. sample rises 96 cycles (93.75 us) after each chopper
edge and falls one cycle (0.98 us) ahead of the next, a window of 31
cycles (30.27 us). vout dips by several mV within a few ns of a chopper
edge, so the SAR's switch must open before the edge, and the one-cycle
lead leaves it room.
phase toggles at every half-period whether chopping is on or off, so the
SAR pairs its two samples the same way in both modes. chop_en is read
only at a half-period boundary, chop rises only at the start of a phase-2
half, and every chopped period starts in phase 1. rst_n and chop_en must
change away from the rising edge of clk, because neither is synchronised.
Every output is low in reset.

The driver takes chop_en straight from the pin, so that chop_en low
holds phase 1 even with the clock stopped. chop_en falling in a phase-2
half therefore ends that half at once, while the logic stops chop at the
next boundary, and the sample of that half reads the phase-1 level. After
chop_en rises, the logic starts chopping at the next phase-2 boundary, up
to one period later. The SAR must discard the samples from a change of
chop_en until two chopping periods after it.

7.3 Chopper and driver
----------------------

One chopper cell serves all three positions. Its four nfet_01v8_lvt
switches are 6/0.15 um, which keeps each at or below 1 kohm with its
source at 0.73 V, the highest drain level in phase 1 (753 ohm at ss_cold,
803 ohm at fs, 1.62 V, 70 C with high passives). The drain switches
carry 12.5 uA each and drop up to 10 mV of the pair's headroom. Eight
3/0.15 um dummies, one at each end of each switch, are driven by the
other phase. Because every node of a chopper has one switch on each
phase, the dummies at a node cancel each other, and they do not change
the charge that an edge leaves on it.

The driver selects the phase with a NAND of chop and chop_en. A
cross-coupled NOR pair makes the break-before-make phases ph1 and ph2
for the gate chopper, with a dead time of 2.5 to 5.0 ns over the CI
corners, so vin and fb are never joined. A cross-coupled NAND pair makes
the overlapping phases ph1_mbb and ph2_mbb for the drain choppers, with
2.0 to 4.6 ns of overlap, so out1 and load_a never float. Delay
inverters of 2 and 2.5 um length set the two intervals, every pfet is at
least 0.2 um long against leakage, and the driver draws 4.8 to 9.1 nW at
4 kHz. These figures come from `signoff sim signoff/chopped.toml
chop_driver` on the driver's schematic.

7.4 Lead capacitor and input current
------------------------------------

The gate chopper moves each pair gate from one input to the other at
every edge. vin is held by the upstream coupling capacitor, while fb sits
behind the network's 18 kohm, so without help the chopper pumped 21 to
36 pA into vin. A 1 pF MIM capacitor (sky130_fd_pr__cap_mim_m3_1,
22 x 22 um) from fb to sense holds fb at the edges. It adds a zero at
0.9 MHz to the gain-of-10 loop, whose margin is 101.9 deg or more in
each held phase. It has no effect on the static channel, which does not
contain it.

The remaining input current is the kit's junction leakage of the switches
on vin (5.5 pA at 70 C) and a current of 2 C f times the channel's
offset in chopped mode, where C is a pair gate's 2.5 to 2.9 pF. At code
32 it reads 5.0 to 25.9 pA over the CI corners and 40.5 pA at fs,
1.62 V, 70 C with high passives. Over five mismatch seeds at that fs
corner it reads 24.8 to 54.1 pA, so a part far out in the mismatch can
pass 50 uV across 1 Mohm there before trim (`signoff sim
checks/chopped_checks.toml chopped_channel --corner fs_1v62_hot_high`).
The upstream network must keep that current's drop below 50 uV, so its
bias resistance may be at most 1 Mohm, with 318 nF for the 0.5 Hz
corner. A trimmed part draws less, 1.8 to 2.0 pA at tt. The chopper's own
switched-capacitor resistance, 1/(2 C f), is 44 to 50 Mohm, but in
closed loop fb follows vin, and the input resistance read from a 50 mV
step is 7.2 to 10.8 Gohm.

7.5 Trim in chopped mode
------------------------

In chopped mode the SAR averages the sample of each phase, so the
production trim reads each code as the mean of vout held in phase 1 and
in phase 2 (`benches/trim.py --chopped`). The pair's and the mirror's
offsets cancel in that mean, and the trim acts on the unchopped terms.
The code is chosen per mode: a part that is used both chopped and static
stores two codes, and the static code is found with chop_en low.
