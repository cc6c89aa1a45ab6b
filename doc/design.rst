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
equal res_high_po units, nine from sense to fb and one from fb to ref.

The bias mirror takes the bench current (5 uA into iref) and makes three
bias lines: vbp for every PMOS source, vbn for the buffer sink and vbt for
the DAC units. No block is self-biased, so the channel needs no start-up
circuit.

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

3 Sizing
========

The sizes follow from the budgets below, at tt, 1.8 V and 27 C. Each leaf
schematic carries the reason for each size beside the device.

3.1 Input pair
--------------

The pair is sized for offset first. With A_VT of about 10.9 mV um for
pfet_01v8_lvt, a 200/4 um device (800 um2) gives

    sigma(VT) = A_VT / sqrt(W L) = 0.39 mV per device, 0.54 mV for the pair.

At 10 uA per side the device sits near weak inversion (gm/I = 14), so
gm1 = 141 uS. The wide, short device (W/L = 50) keeps VSG, and with it
the tail voltage, low.

R1 was checked first, with one operating point of a pair device at ss,
1.62 V and 0 C, the gate at 0.65 V. Before sizing, a 100/5 um device at
8 uA put its source at 1.354 V, which left the tail 0.27 V of VSD, with
VT = 0.595 V and gm = 103 uS. A 20/4 um device left only 0.136 V. The same
check on the final 200/4 um device at 10 uA (`make pair-op`) gives
VSG = 0.653 V, VT = 0.592 V and gm = 153 uS, and leaves the tail 0.317 V.

3.2 Mirror load
---------------

NMOS flicker noise dominates the input noise of a plain mirror, and the
large devices that quieten it put a pole-zero doublet near the unity-gain
frequency (R5). The mirror is therefore degenerated. Each side is a
nfet_01v8_lvt pair of 8/2 um units over 15.2 kohm of res_high_po (three
2/30 um units), so

    g_eff = gm3 / (1 + gm3 R) = 1 / (R + 1/gm3) = 1 / (15.2k + 5.9k) = 47 uS,

and the input-referred mirror noise falls by (g_eff/gm3)^2 against the
plain mirror of the same devices. At tt the mirror gives 63% of the input
noise power, the buffer's source, sink and replica 26% and the pair 6%
(per-device .noise contributions of the noise bench).

The low-VT device and the degeneration together put load_a at 0.72 V,
level with out1, which VGS6 sets. The pair devices then see equal VSD
(0.40 V at tt), so their output conductances match and a common-mode input
leaves out1 still. This sets the CMRR of 81.5 dB at tt. The pair keeps
0.29 V of VSD at ff_hot.

3.3 Output stage
----------------

M7 is 18 units of the 5 uA PMOS unit (91 uA), and M6 is six 6/1 um
devices, so that VGS6 holds out1 near load_a. With gm6 = 1.17 mS and the
100 kohm network in the load,

    A2 = gm6 / (gds6 + gds7 + 1/101k) = 1.17 mS / 18.3 uS = 36 dB at tt.

The first stage adds about 40 dB, and A0 is 76.2 dB at tt and 70.6 dB at
ff_hot.

3.4 Compensation
----------------

Cc is a 44 x 44 um cap_mim_m3_1 (3.9 pF), from

    UGB = gm1 / (2 pi Cc) = 5.6 MHz at tt, 4.9 MHz at ss_hot.

The common-gate buffer is five 20/0.5 um pfet_01v8 with their gate at vss,
so x rests at their own VSG (0.98 V at tt). They carry 23 uA, and
gm_cb = 387 uS = 2.7 gm1. That is below the 4 gm1 of the plan's budget.
Doubling the buffer width moved the unity-gain margin by 0.12 deg or less
at tt and ff_cold, while in the undegenerated first cut shrinking the
mirror units from 8/8 um to 2/2 um raised it by 15 deg at ff_cold. The margin is set mainly by the mirror doublet, so
the buffer current was not raised further.

3.5 Buffer bias
---------------

The buffer's 23 uA crosses out1, so its source and sink must match (R9)
and must be quiet. The source is five 80/16 um units at vbp, and the sink
is five stacks of two 16/20 um devices. The vbn diode is a full-current
replica: five source units (MP6), five buffer devices (MP7) and five sink
stacks (MN6, MN7). A replica at a fifth of the current cost less power,
but its own noise reached out1 multiplied by 25 (section 1 of
doc/failures.rst).

3.6 Trim DAC
------------

The DAC units are 1/8 um pfet_01v8 at 11 nA (vbt, 64 units in the
diode). One step moves 2 Iu at out1, so the input-referred step is

    LSB = 2 Iu / gm1 = 0.16 mV,

and the half-range is 31.5 LSB, about 5 mV. The residual after the
bracketing search is LSB/2 plus DNL.

3.7 Feedback network
--------------------

Each unit is res_high_po 1/30 um (about 10.1 kohm at tt). The network
loads vout with 101 kohm and presents 9.1 kohm at fb. The gain is set by
the unit count, 10 with the reference's 10 ohm source.

4 Operating point
=================

The following figures are the channel at rest at tt on the schematic, from
`make op-point`. Supply current is 170 uA, 0.306 mW.

=========== ======= ======= ======= ======= ===================
Device      Id (uA) gm (uS) VGS (V) VDS (V) Vdsat (V)
=========== ======= ======= ======= ======= ===================
MP1 (pair)  10.1    141     0.525   0.407   0.098
MN1 unit    5.25    84.5    0.562   0.562   0.097
M6 unit     15.2    195     0.717   0.596   0.134
M7 unit     5.08    53.1    1.201   1.208   0.158
MB unit     4.67    77.4    0.983   0.265   0.076
MS unit     4.67    49.9    1.201   0.816   0.150
MK unit     4.66    41.7    0.761   0.636   0.198
MU unit     0.0114  0.19    0.951   0.873   0.067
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
Lengths        0.5 um         0.5 to 20 um     set per role: flicker, matching, gain
Cc / CL        0.2            0.39             Cc from UGB = gm1/(2 pi Cc), not the Miller rule
Mirror         plain          degenerated lvt  flicker against the mirror doublet (R5)
============== ============== ================ ===========================================
