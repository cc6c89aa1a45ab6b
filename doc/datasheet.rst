.. ----------------------------------------------------------------------
.. datasheet.rst  autumn-preamp channel datasheet
.. ----------------------------------------------------------------------

=====================================================================
autumn-preamp: trimmed gain-of-10 biopotential preamplifier, SKY130
=====================================================================

1 Features
==========

- Closed-loop gain of 10 (9.984 at tt) set by ten matched res_high_po units
- Input noise of 2.93 uVrms from 0.5 to 150 Hz at tt and midscale, 3.76 uVrms
  worst over the corners and the trim codes
- Input offset within 0.13 mV after trim over 200 mismatch seeds, from
  0.75 mV sigma before trim
- 6-bit offset trim with a 0.181 mV step, set through static CMOS pins
- Drives a SAR converter's 10 pF sampling capacitor directly, settling to
  1 mV in 1.90 us at worst
- 0.310 mW from 1.8 V at tt, 1.62 V to 1.98 V and 0 C to 70 C
- Two-stage amplifier with current-buffer (Ahuja) compensation, 73 dB open
  loop gain, 5.1 MHz unity-gain bandwidth and 75 deg unity-gain phase
  margin at worst, with vin on a stiff source or through 1 kohm
- Python model of gain error, offset and noise, fed by block simulations

2 Description
=============

autumn-preamp is the front-end channel of a wearable ECG patch. It
amplifies the AC-coupled electrode signal by 10 about a 0.6 V reference
and drives the sampling capacitor of a multiplexed SAR converter. A 6-bit
current DAC in the first-stage load cancels the amplifier's input offset,
and a production procedure picks its code by binary search on the output.

The amplifier is a two-stage CMOS op-amp in a non-inverting loop. A
pfet_01v8_lvt pair drives a degenerated low-VT NMOS mirror, and an NMOS
common-source second stage drives the output. The compensation capacitor
returns through a PMOS common-gate buffer, so its feedforward path is cut
and the output pole moves above the unity-gain frequency.

The channel is drawn in the SkyWater SKY130 PDK (sky130A) with 1.8 V
devices, res_high_po_2p85 resistors and cap_mim_m3_1 capacitors. Its five
cells take 0.115 mm2, and every figure of this datasheet marked
"extracted" is simulated from their extracted layouts.

2.1 Block diagram
-----------------

The blocks and their connections are shown below. Each block is one leaf
cell in cells/.

::

                 iref (5 uA)
                    |
              +-------------+  vbp, vbt
              | bias_mirror |----------------------------------+
              +-------------+                                  |
                 +-----------+  out1  +------------------+     |
   vin --------->| amp_input |------->| amp_output       |-----+--> vout --/ --+
   fb ---------->| lvt pair, |<-------| M6, M7, Cc,      |     |     sampling  |
             +-->| degen.    |        | common-gate      |     |     switch  10 pF
             |   | mirror    |        | buffer and its   |     |
             |   |           |        | bias replicas    |     |
             |   +-----------+        +------------------+     |
             |     ^ load_a ^ out1                             |
             |   +-----------+                                 |
             |   | trim_dac  |<-- trim5..trim0                 |
             |   +-----------+                                 |
             |   +------------------+                          |
             +---| feedback_network |<-- sense, tied to vout ahead of the switch
                 +------------------+--- ref (0.6 V)

3 Pin functions
===============

The ports of preamp_channel are listed in the following table.

========== ========= =========================================================
Pin        Type      Function
========== ========= =========================================================
vdd        supply    1.62 V to 1.98 V
vss        supply    ground
iref       input     bias current, 5 uA sourced from vdd
ref        input     0.6 V reference, input common mode and foot of the network
vin        input     AC-coupled electrode signal, biased at ref
vout       output    amplifier output, to the sampling switch
sense      input     top of the feedback network, tied to vout (section 8.1)
trim5..0   input     trim code, trim5 the MSB, static CMOS levels
========== ========= =========================================================

4 Specifications
================

4.1 Recommended operating conditions
------------------------------------

The channel is signed off over the conditions of the following table.
Nothing outside them was simulated, and no absolute maximum ratings are
given beyond the kit's own for its 1.8 V devices.

=================================== ======== ======== ======== ======
Condition                           Min      Typ      Max      Unit
=================================== ======== ======== ======== ======
Supply vdd                          1.62     1.8      1.98     V
Temperature                         0        27       70       C
Bias current into iref                       5                 uA
Reference on ref                             0.6               V
Load on vout, sampling capacitor             10                pF
Linear output, vout                 0.39              1.36     V
=================================== ======== ======== ======== ======

The linear output is the range over which the incremental gain stays
within 1% of its value at ref. Run H, `make output-range`, sweeps the
closed-loop channel at the five sign-off corners and at the nine crossing
corners of section 4.3, and the table gives the narrowest range over all
of them. Over the sign-off corners alone the range ends at 0.12 to 0.19 V
below and at 1.46 to 1.84 V above. At fs, 1.98 V, 70 C with low passives
the gain rises steadily with vout, and the range there ends at 0.388 V
below and 1.362 V above (doc/crossings.rst lists every corner). A signal
may therefore swing 0.21 V below ref and 0.76 V above it at every
corner.

The channel bench reads the falling closed-loop gain 20 mV below ref. That
step takes vout to 0.39 to 0.40 V, at least 153 mV above the low end at
every corner but fs, 1.98 V, 70 C, where it keeps 15 mV, less than the
24 mV by which a 3 sigma untrimmed offset at tt moves the output. The
specification holds the gain at tt alone, where the step keeps 260 mV.
The bench keeps a 50 mV falling step for the settling and open-switch
rows. It takes vout to 0.1 V, below the range, where the gain falls
0.26% short of its value at ref at tt and 2.8% short at fs, 1.98 V, 70 C
(runs A and J against run H).

4.2 Electrical characteristics
------------------------------

The following table gives each figure over the five sign-off corners
(tt; ss at 1.62 V with high passives, 0 and 70 C; ff at 1.98 V with low
passives, 0 and 70 C). Minimum and maximum are taken over those corners
and typical is tt, 1.8 V, 27 C. Rows held only at tt give the tt figure.
Source "extracted" means that every cell is simulated from its extracted
layout (capacitance only), with estimated wire loads on the nets between
cells. Run A is `signoff run
signoff/preamp.toml` (part of `make test`), run B `make mismatch-200`,
run C `make trim-yield`, run D the model bench at the five corners
(`signoff sim signoff/preamp.toml model --corner
tt,ss_cold,ss_hot,ff_cold,ff_hot`), run E `signoff run
signoff/core.toml`, run F `make trim-drift`, run G the trim transfer at
tt over temperature and supply (section 8.3), run H `make output-range`,
run J `make crossings`, which runs the channel bench, the model and the
shortest benches at the nine crossing corners, and run K `make
cmrr-bias`, all on this revision.

============================================ =========== ======== ======== ======== ====== ============ ===
Parameter                                    Limit       Min      Typ      Max      Unit   Source       Run
============================================ =========== ======== ======== ======== ====== ============ ===
Open-loop DC gain, network and 10 pF load    >= 66       73.7     78.7     80.7     dB     extracted    A
Unity-gain bandwidth, 10 pF                  >= 4        5.13     6.00     6.87     MHz    extracted    A
Phase margin, unity gain, 0.6 V, 10 pF       >= 60       75.1     84.3     90.1     deg    extracted    A
Phase margin, gain of 10, 10 pF              >= 60       77.8     78.1     78.2     deg    extracted    A
CMRR at DC (stretch)                         >= 80                81.4              dB     extracted    A
Closed-loop gain, 50 mV rising step          9.9 to 10.1 9.968    9.984    9.988    V/V    extracted    A
Closed-loop gain, 20 mV falling step         9.9 to 10.1 9.954    9.982    9.987    V/V    extracted    A
Closed-loop gain, 50 mV falling step                     9.883    9.958    9.971    V/V    extracted    A
Closed-loop gain, 3 sigma over 20 seeds      9.9 to 10.1 9.957             10.012   V/V    extracted    A
Closed-loop gain, 3 sigma over 200 seeds                 9.956             10.011   V/V    extracted    B
Input noise, 0.5 to 150 Hz, worst code       <= 6        2.59     3.06     3.76     uVrms  extracted    A
Input noise, 0.5 to 150 Hz, code 32                      2.46     2.93     3.62     uVrms  extracted    A
Supply power                                 <= 0.4               0.310             mW     extracted    A
Settling to 1 mV, rising, plate from 0 V     <= 5        1.50     1.68     1.90     us     extracted    A
Settling to 1 mV, falling, plate from vdd    <= 5        0.19     0.50     0.85     us     extracted    A
Power-up after iref, to 1 mV of rest                     14.4     14.9     15.5     us     extracted    A
Offset before trim, sigma of 20 seeds        reported             0.787             mV     extracted    A
Offset before trim, sigma of 200 seeds                            0.754             mV     extracted    B
Offset before trim, sigma                                         0.728             mV     model        C
Offset after trim, 20 seeds                  within 0.3  -0.091            0.122    mV     extracted    A
Offset after trim, 200 seeds                             -0.106            0.122    mV     extracted    B
Offset after trim, 10,000 modelled parts                 -0.147            0.147    mV     model        C
Untrimmed offset over half-range, 3 sigma    within 0.75 -0.499            0.333           extracted    A
Trim step, input-referred                                         0.181             mV     model        C
Model gain error against the transistors     within 10%  -0.00002 0.00003  0.0002   %      model        A
Model's untrimmed mean less the channel's    within 0.02 -0.0020  0.0011   0.0044   mV     model        A
First-stage transconductance                 >= 110      147               178      uS     extracted    E
Trim DAC DNL, 20 seeds                       <= 1                          0.48     LSB    extracted    E
============================================ =========== ======== ======== ======== ====== ============ ===

The closed-loop gain row reads the rising step and the 20 mV falling
step, both inside the linear output range. The 50 mV falling step takes
vout below that range, and its gain is given only to show the compression
there.

The noise row takes the worst of trim codes 0, 32 and 63. At codes 0 and
63 the noise of vbt no longer cancels between the DAC's two outputs, so
those codes read about 5% above code 32. CMRR is a stretch row, held at
tt alone. The model bench measures it at every corner (section 4.4), and
it is lowest at ff_hot, 56.8 dB, where the pair's output conductance is
highest; it enters the gain error through the common-mode term (section
6.4).

The project's own rows hold the operating margins at every sign-off
corner. The following table gives them from run A.

============================================ =========== ======== ======== ====== ============
Parameter                                    Limit       Worst    Corner   Unit   Source
============================================ =========== ======== ======== ====== ============
Tail VSD above its saturation voltage        >= 50       203      ss_cold  mV     extracted
Pair VSD above its saturation voltage        >= 80       213      ff_hot   mV     extracted
Lowest buffer node, plate at 0 V             >= -300     177      ff_hot   mV     extracted
Shift of vout while the switch is open       <= 2        0.114    ff_hot   mV     extracted
Noise outside amp_input, code 32             <= 1.2      1.03     ff_hot   uVrms  extracted
Phase margin, unity gain, vin through 1 kohm >= 60       72.4     ff_hot   deg    extracted
============================================ =========== ======== ======== ====== ============

The noise row is the noise of every source outside amp_input (the
buffer's source, sink and their replicas, the bias mirror, the DAC and
the network), referred to the input. The specification's phase margin
is read with vin on the reference source itself, and the last row reads
the same follower with 1 kohm in series with vin (section 8.1). The following table gives the noise
bench's split at code 32 from run A, beside the total at that code.

========== ================ ================ ============
Corner     amp_input        Everything else  Total
========== ================ ================ ============
tt         2.81 uVrms       0.81 uVrms       2.93 uVrms
ss_cold    2.36 uVrms       0.68 uVrms       2.46 uVrms
ss_hot     2.77 uVrms       0.80 uVrms       2.88 uVrms
ff_cold    2.97 uVrms       0.87 uVrms       3.10 uVrms
ff_hot     3.48 uVrms       1.03 uVrms       3.62 uVrms
========== ================ ================ ============

4.3 Outside the sign-off corners
--------------------------------

The binding rows also hold at nine crossing corners (fast at 1.62 V and
hot, slow with low passives, and the PDK's skewed fs and sf sets), which
doc/crossings.rst lists from `make crossings`. Three figures move there
beyond what the specification holds at tt. At fs, 1.98 V, 70 C with low
passives the closed-loop gain is 9.862 at ref, and its incremental gain
rises with vout from 1% below that at 0.39 V to 1.06% above it near
1.65 V (Figure 6). The 20 mV falling step therefore reads 9.823 there and
the rising step 9.913 (run J).

The closed-loop gain depends on the common-mode term at the fs corner and
70 C, where the pair's output conductance takes the CMRR to 41 to 44 dB.
Its sign follows the supply and resistor corner, so the gain is high with
high passives at 1.62 V and low with low passives at 1.98 V. The
following table gives the gain over 20 seeds from `signoff sim
crossings/crossings.toml trim --corner fs_1v62_hot_high,fs_1v98_hot_low
--samples 20` (extracted), beside the model's terms from run J at the
same corners.

================================ ================= ====================== ======================
Corner                           Gain, 20 seeds    Common-mode term       Loop term
================================ ================= ====================== ======================
fs, 1.62 V, 70 C, high passives  9.995 to 10.056   -6018 ppm              3971 ppm
fs, 1.98 V, 70 C, low passives   9.853 to 9.890    +8831 ppm              4563 ppm
tt, 1.8 V, 27 C (run A)          9.966 to 10.000   +85 ppm                1158 ppm
================================ ================= ====================== ======================

At fs, 1.98 V and low passives the gain's 3 sigma spread over the 20
seeds reaches 9.847, below the 9.9 that the specification holds at tt
alone. These 20-seed figures are from the run of this revision, with
every cell extracted, whose seeds draw other parts than on earlier
revisions.

CMRR is a stretch row, held at tt with the 5 uA bench current, and it
rests on a balance. amp_input's common-mode current into out1 comes
almost entirely from the difference between out1 and load_a, which
gives the pair's two halves unequal output conductances. out1 sits at
the VGS that M6 needs and load_a at the mirror's gate, and the two
follow the bias current differently, because the mirror's gate carries
the drop across its degeneration. At 5 uA and tt they lie 10 mV apart,
and a small remainder of the opposite sign cancels part of the
asymmetry term. With 20% less or more bench current they lie 38 mV or
18 mV apart, and the CMRR falls to 71 and 72 dB. The model bench prints
the split: the asymmetry term (out1 held at load_a against out1 at
rest), the pair's rest imbalance working on the tail's conductance (inn
held at inp against inn at rest), and the remainder. The following table
gives them, as the model bench prints them, from run K (tt, 4, 5 and
6 uA) and from run J at the crossings whose CMRR falls below 80 dB
(extracted).

=============================== ======== ========= =========== =========== ===========
Condition                       CMRR     out1 less Asymmetry   Imbalance   Remainder
                                         load_a
=============================== ======== ========= =========== =========== ===========
tt, 4 uA                        71.0 dB  38.4 mV   -41.2 nS    -0.05 nS    1.62 nS
tt, 5 uA                        81.4 dB  10.2 mV   -16.4 nS    0.49 nS     1.90 nS
tt, 6 uA                        72.2 dB  -18.0 mV  42.2 nS     2.38 nS     1.88 nS
ff, 1.62 V, 70 C, low           56.4 dB  33.6 mV   -226 nS     3.65 nS     -0.71 nS
ff, 1.98 V, 0 C, high           77.0 dB  -8.9 mV   21.3 nS     1.96 nS     0.75 nS
fs, 1.62 V, 70 C, high          44.4 dB  -12.4 mV  728 nS      153 nS      -57.3 nS
fs, 1.98 V, 70 C, low           41.1 dB  29.9 mV   -1242 nS    0.41 nS     -18.2 nS
fs, 1.98 V, 0 C, low            56.9 dB  33.8 mV   -238 nS     1.29 nS     -0.26 nS
=============================== ======== ========= =========== =========== ===========

At the fs corners and 70 C the pair's fast low-VT PMOS runs closest to
its linear region, so its output conductance, and with it the asymmetry
term, is 40 to 80 times larger than at tt. The CMRR at the five sign-off
corners is given in section 4.4. A design that must hold CMRR over the
bench current's tolerance would need out1 to track load_a, for example
by a second stage biased from the mirror's own gate voltage; this was not
simulated.

The trimmed offset drifts with temperature. The following table gives
run F, `make trim-drift`, which trims parts at 27 C and reads them with
the code held (extracted). The 20 seeds are trimmed at tt and 1.8 V, the
nominal part (no mismatch) at fs, 1.62 V and high passives; doc/records.rst
lists every part.

================================ ============= ============= ============= =============
Parts                            Trimmed       0 C           70 C          Worst part
================================ ============= ============= ============= =============
20 seeds, tt, 1.8 V              -0.091 to     -0.048 to     -0.306 to     -0.306 mV
                                 +0.122 mV     +0.195 mV     +0.050 mV     at 70 C
Nominal part, fs, 1.62 V, high   +0.065 mV     +0.171 mV     -0.329 mV     -0.329 mV
passives                                                                   at 70 C
================================ ============= ============= ============= =============

Every seed at tt but one holds 0.3 mV from 0 to 70 C and from 1.62 to
1.98 V, and seed 8 reads -0.306 mV at 70 C. The nominal part at fs misses
it at 70 C as well, so a part trimmed at 27 C and used hot can leave the
trim row, and section 8.3 gives the cause and the remedy.

4.4 Model against the transistors
---------------------------------

The model (section 6.5) is compared with the channel's own closed-loop
gain in the same bench. The following table gives the comparison from
run A at the five sign-off corners and from run J at two fs corners
(extracted), of which
the specification holds the tt row. The model's A0 is built from the
blocks, and the amplifier's is read from the whole amplifier in the same
bench.

================== ========= ========= ======== =========== ============ =============
Corner             A0,       A0,       CMRR     Gain,       Gain error   Difference
                   model     amplifier          model
================== ========= ========= ======== =========== ============ =============
tt                 78.71 dB  78.71 dB  81.4 dB  9.9831      0.1243 %     0.00003 %
ss_cold            80.71 dB  80.71 dB  83.1 dB  9.9875      0.0850 %     0.0002 %
ss_hot             78.83 dB  78.83 dB  74.2 dB  9.9866      0.0949 %     0.0001 %
ff_cold            77.69 dB  77.69 dB  68.3 dB  9.9778      0.1684 %     0.00001 %
ff_hot             73.74 dB  73.74 dB  56.8 dB  9.9600      0.3490 %     -0.00002 %
fs, 1.62 V, 70 C   67.98 dB  67.98 dB  44.4 dB  10.016      -0.2029 %    -0.00005 %
fs, 1.98 V, 70 C   66.77 dB  66.77 dB  41.1 dB  9.8620      1.3296 %     0.000002 %
================== ========= ========= ======== =========== ============ =============

Without its common-mode term the model would miss the tt gain error by
6.8% (1158 ppm against 1243 ppm). At the fs corners that term is larger
than the loop term, and at 1.62 V it turns the error negative.

The model's offset before trim is a prediction of its own. The sum of
its nominal terms is compared in the same bench with the nominal
channel's untrimmed offset (no mismatch, the mean of codes 31 and 32),
read as the trim bench reads it, and the project row model_offset holds
the two within 0.02 mV at every sign-off corner. The following table
gives the comparison from run A at the five corners and from run J at
the two fs corners of the table above (extracted).

================== ============ ============ ============ ============
Corner             Pair term    Model mean   Channel      Difference
================== ============ ============ ============ ============
tt                 +0.048 mV    -0.327 mV    -0.329 mV    +0.0011 mV
ss_cold            -0.034 mV    -0.356 mV    -0.359 mV    +0.0032 mV
ss_hot             -0.072 mV    -0.655 mV    -0.659 mV    +0.0044 mV
ff_cold            +0.167 mV    -0.095 mV    -0.094 mV    -0.0010 mV
ff_hot             +0.238 mV    -0.294 mV    -0.292 mV    -0.0020 mV
fs, 1.62 V, 70 C   -0.359 mV    -1.047 mV    -1.051 mV    +0.0034 mV
fs, 1.98 V, 70 C   +0.651 mV    +0.084 mV    +0.093 mV    -0.0095 mV
================== ============ ============ ============ ============

The pair term is the current that the pair's output conductance leaves
in out1 because MP1's drain sits at out1 and MP2's at load_a. Without it
the model's mean missed the channel by 0.44 mV at fs, 1.62 V, 70 C
(doc/failures.rst, note 26).

5 Typical performance characteristics
=====================================

The plots are written by `make plots` (plots/plots.py), which runs the
benches that it plots, except Figure 6, which `make output-range`
writes. Every curve is from the extracted cells at tt, 1.8 V and 27 C
unless its legend names another corner.

.. figure:: openloop.png

   Figure 1. Open-loop gain and phase with the network and 10 pF, at tt,
   ss_hot (lowest UGB) and ff_hot (lowest A0). openloop bench.

.. figure:: noise.png

   Figure 2. Input-referred noise density of the channel at code 32
   (.noise, noise bench) and the model's flicker-plus-white fit with the
   network's thermal noise. The shaded band is 0.5 to 150 Hz. The
   channel's flicker noise falls slightly faster than 1/f, which the
   two-term fit does not follow, so the curves part by about 25% at
   0.5 Hz, and the integrated figures by 5% (2.78 against 2.93 uVrms).

.. figure:: settling.png

   Figure 3. vout and the sampling plate as the switch connects a plate
   reset to 0 V. channel bench.

.. figure:: trim_transfer.png

   Figure 4. Input offset against trim code, no mismatch. transfer bench
   of plots/plots.toml.

.. figure:: offset_histogram.png

   Figure 5. Input offset before and after trim, 200 mismatch seeds on
   transistors (trim bench) and 10,000 modelled parts.

.. figure:: output_range.png

   Figure 6. Incremental closed-loop gain against vout, code 32, at the
   five sign-off corners (solid) and the nine crossing corners (dashed),
   from run H. The two crossings that set the ends of the range are
   named, and the dotted lines are 1% from the gain at ref.

6 Theory of operation
=====================

6.1 Amplifier
-------------

The first stage is the lvt pair MP1/MP2 (200/4 um, 20 fingers each) on a
25 uA tail MP0, loaded by the mirror MN1/MN2 (two 12/2 um lvt units a
side) with 10 kohm of res_high_po degeneration under each side. The pair
runs near weak inversion, with gm1 = 168 uS at tt, so it keeps its
headroom at 1.62 V with the input at 0.6 V. The degeneration lowers the
mirror's flicker noise and mismatch against the pair's without the area
that an undegenerated mirror would need, which would put a pole-zero
doublet near the unity-gain frequency.

The second stage is M6 (eight 4.7/1 um units) with the source M7 (twelve
20/4 um units, 61 uA). Cc (cap_mim_m3_1, 47 x 47 um, 4.4 pF) returns from
vout to node x, the source of the common-gate buffer MB (five 20/0.35 um
units, 37 uA), whose drain drives out1. MB has its own source MS into x
(five 480/4 um units over 4.2 kohm of res_high_po) and its own sink MK/ML
from out1 (five stacks of 48/10 um units over 8.1 kohm), matched to the
replicas MP6 and MN6/MN7 beside them in amp_output, which are drawn and
degenerated alike, so the two track across corners. The degeneration
lowers the flicker noise of the four groups, which reach the input
through out1, so that every source outside amp_input gives 0.81 uVrms at
tt (noise bench). Because Cc no longer carries the feedforward current,
the right-half-plane zero of a plain Miller capacitor is gone, and the
output pole moves to about gm6 Cc / (C1 (CL + Cc)). The unity-gain
frequency is gm1 / (2 pi Cc).

Cc, MB and M6 also close an inner loop, from vout through Cc and MB to
out1 and through M6 back to vout. Above gm_cb / (2 pi (Cc + Cx)), where
Cx is the capacitance on x, the amplifier's gain stops falling and
flattens near gm1/gm_cb, and the inner loop's poles peak on top of that
level near 30 MHz. The buffer therefore carries gm_cb = 3.5 gm1, x is
kept small, and gm6 is no larger than the output needs, which keeps the
loop gain of the unity-gain follower at least 6 dB under 0 dB where its
phase nears -180 deg (doc/design.rst section 3.4).

The bias mirror takes the 5 uA on iref and makes vbp for every PMOS
source and vbt for the DAC units. amp_output makes the buffer sink's gate
voltage vbn from vbp through its own replicas. No block is self-biased,
so the channel needs no start-up circuit.

6.2 Feedback network
--------------------

The network is ten res_high_po_2p85 units of 174 um (20 kohm each), nine
from sense to fb and one from fb to ref. The ideal gain is set by the
count of units, so it does not move with the sheet resistance, and its
spread comes from the units' mismatch.

6.3 Offset trim
---------------

The DAC holds 63 unit sources (1/8 um, 15 nA each) in binary groups. Each
bit steers its group to load_a (the mirror's diode side) while it is 0 and
to out1 while it is 1, so the total current is the same at every code and
a higher code lowers vout. One unit moved from one side to the other
changes the input offset by 2 Iu / gm1, 0.181 mV.

6.4 Gain error
--------------

The amplifier gives vout = A0 (vp - vn) + Acm (vp + vn) / 2, and the
network returns vn = beta vout with beta = (R2 + Rref) / (R1 + R2 + Rref),
where Rref is the reference's source resistance. In the non-inverting loop
the common mode follows vin, so the closed-loop gain is

    G = (A0 + Acm / 2) / (1 + A0 beta - Acm beta / 2)

and its error against the ideal 1/beta is close to

    1 - G beta = 1 / (1 + A0 beta) - Acm / A0

The second term is the signed reciprocal of the CMRR. It is 6% of the
error at tt and the larger part at the fs corners (section 4.3).

6.5 Model
---------

preamp/model.py computes the channel's gain error, its offset before and
after trim, and its noise from the equations of this section. The model
bench (benches/model.py) takes every parameter from block simulations at
the corner of its run, through the same netlists as the other benches.

- The whole amplifier, with the network and 10 pF on its output, gives
  the operating point of every node between the blocks and the input
  noise density. Its own A0 and Acm at 1 Hz are printed beside the
  model's and take no part in it.
- amp_input alone, with its inputs, vbp and out1 held at their operating
  levels and the DAC's trim_a current fed into load_a, gives its
  differential and common-mode transconductance into out1 and its own
  conductance at out1. The common-mode run is repeated with inn held at
  inp and then also with out1 held at load_a, which splits the
  common-mode current into the pair's rest imbalance, the out1 to load_a
  asymmetry and a remainder (section 4.3).
- amp_output alone, with out1 and vout held, gives M6's transconductance
  into vout, its conductance at vout, the conductance that the
  buffer and its sink present at out1, and the DC current that the
  buffer's sink takes from out1 beyond its source, which is the buffer's
  nominal offset term.
- The DAC alone, with its outputs held at load_a and out1, gives the unit
  current, its midscale term, the currents of both outputs and the
  conductance of trim_b.
- The network alone gives beta, its conductance at sense and its source
  resistance at fb.
- Replicas of each offset source on the amplifier's own node voltages
  give the pair's and the mirror's nominal currents (one copy of each
  group) and, with mismatch on, each source's sigma (64 copies of each
  group with its degeneration). One more MP1 replica with its drain
  at load_a, where MP2's drain sits, gives the pair's nominal term, and
  one of the tail with its drain stepped gives the tail's conductance.
- The nominal channel, closed at gain 10, gives its untrimmed offset
  (the mean of codes 31 and 32), read by the trim bench's own procedure.
  It takes no part in the model, and the model's mean is compared with
  it.

The open-loop gain is the product of the two stages' Norton figures,

    A0 = gm1 / (g_in + g_out + g_dac) * gm6 / (g_2 + g_net)

where g_in, g_out and g_dac are the conductances of amp_input, the
buffer with its sink, and trim_b at out1, and g_2 and g_net those of M6
with M7 and of the network at vout. Acm takes the common-mode
transconductance of amp_input in place of gm1. The stages meet only at
out1 and vout at 1 Hz, so the model's A0 matches the whole amplifier's
within 0.001% at every sign-off corner once each block carries its
channel current. The bench prints the DC current that the three blocks
leave at out1 at their held levels, which must be near zero. A block
off its channel current moves the gain error by percent: with the DAC's
trim_a current left out of amp_input's run, the difference read 6.06%
at tt (doc/failures.rst, note 19).

The input offset before trim is the sum of its sources,

    vos = (i_a - i_b + d_mirror + i_sink - i_source - d_pair) / gm1

where d_pair is MP1's current less MP2's and d_mirror the mirror's
output side less its diode side, i_sink - i_source is the buffer's sink
against its source (four matched groups), and i_a - i_b is the DAC's
steered current, which cancels in the mean of codes 31 and 32 for any
unit mismatch. Each term has a nominal part and a random part. The
pair's and the mirror's nominal parts are read from replicas at the
nodes' own voltages, and the buffer's from amp_output alone, because
the schematic's MS and MP6 are single devices of six fingers, which
the simulator does not treat exactly as the six separate fingers of
the extracted cell. Replicas of the schematic's groups put the buffer's
term up to 16.5 nA (0.1 mV at the input) away from the extracted cell's
at the skewed crossing corners, and the model bench prints that figure as
buffer_replica_mean_na beside it. The pair's nominal part is not
zero, because MP1's drain sits at out1 and MP2's at load_a, 8 to 35 mV
apart at the sign-off corners, and the pair's output conductance turns
that into a current. After trim
the model runs the production search of preamp/trim.py on a DAC whose 63
units are drawn from the replicas' unit sigma.

The noise is the amplifier's density fitted as flicker over frequency plus
white, integrated from 0.5 to 150 Hz, with 4kT times the network's source
resistance added. The fit takes the flicker term from the points from 0.5
to 150 Hz and the white term from those from 10 to 100 kHz, above the
flicker corner. At tt it gives 1153 nV/rtHz at 1 Hz and a white floor of
23.6 nV/rtHz, and the model gives 2.78 uVrms against 2.93 uVrms from the
noise bench at code 32 (run D against run A).

7 Port from the 0.25 um design
==============================

The channel is a port of the design in *Two-stage CMOS op-amp as a
universal sensor pre-amplifier*, section IV and Table 2, at 2.5 V in a
0.25 um process. The following table gives each change and its reason.

====================== ======================== ============================ ================================================
Quantity               0.25 um design           autumn-preamp                Reason
====================== ======================== ============================ ================================================
Supply                 2.5 V                    1.8 V, 1.62 V minimum        the PDK's 1.8 V devices, and a patch battery
Input pair             2.5/0.5 um, 1.25 um2     200/4 um lvt, 800 um2        the pair's VT mismatch, 0.54 mV for the pair,
                                                                             is the largest offset term and must stay
                                                                             well inside the trim range; the lvt device
                                                                             keeps the tail in saturation at 1.62 V, 0 C
Device lengths         0.5 um throughout        4 um pair, tail and M7;      flicker noise, matching and gain where the
                                                4 to 10 um degenerated       signal is slow, short devices only where
                                                buffer bias; 8 um iref       the output pole and the buffer need speed
                                                mirror; 1 um M6; 0.35 um
                                                buffer
Cc against CL          2 pF for 10 pF (0.2)     4.4 pF for 10 pF (0.44)      set by UGB = gm1 / (2 pi Cc), because the
                                                                             current buffer moves the output pole away,
                                                                             rather than by the 0.22 CL rule of the
                                                                             plain Miller procedure (section IV, step 2)
====================== ======================== ============================ ================================================

8 Application information
=========================

8.1 Connecting sense
--------------------

sense must join vout on the amplifier's side of the SAR's sampling
switch, never on the sampling capacitor's plate. With sense on the plate
the loop opens whenever the switch opens for conversion, vout runs to a
rail and the network discharges the held sample. With sense at vout the
output moves by 0.114 mV at most while the switch is open (run A), and the
10 pF plate settles to 1 mV within 1.90 us of the switch closing.

8.2 Trim procedure
------------------

The production procedure in preamp/trim.py reads the input-referred offset
as (vout - ref) / G at a code, with G measured by a 10 mV input step at
midscale. It first checks that the offset changes sign between codes 0
and 63, then sets the bits from the MSB down, keeping a bit while the
offset is still positive with it set. It finally reads the two codes that
bracket the zero crossing and keeps the one with the smaller offset, so
the residual is at most half a step plus the DNL at that code. The code
is then held on trim5..trim0. benches/trim.py runs the same procedure on
the simulated channel.

The chopped channel (doc/design.rst section 7) is trimmed in the mode
in which it is used, and the code is chosen per mode. In chopped mode
each reading is the mean of vout held in phase 1 and in phase 2, as the
SAR averages the two samples of a chopping period, so the pair's and the
mirror's offsets cancel and the trim acts on the unchopped terms. With
chop_en low the channel is held in phase 1 and is trimmed as the static
channel. Over the 20 seeds at tt, on the chopper and driver schematics
with the other cells extracted (`signoff sim signoff/chopped.toml
chopped_trim --corner tt --samples 20`), the chopped-mode codes span 25
to 32 with an untrimmed sigma of 0.383 mV and the static-mode codes 24
to 34 with 0.621 mV. Both modes trim every seed within -0.086 to
+0.094 mV. Most of the chopped mode's untrimmed sigma is the mismatch
between the buffer's source and sink at out1, which the chopper does not
reach.

8.3 Trim temperature
--------------------

The trim step is a current against gm1. iref is constant, so the unit
current is too, while gm1 of a pair near weak inversion falls as the
temperature rises. The step therefore grows with temperature, and the
correction that a code makes grows with it. The following table gives
the nominal part (no mismatch) at tt, trimmed at 27 C and 1.8 V to code
30, from run G, `signoff sim plots/plots.toml transfer --corner tt --at
temp=0,27,70 --at vdd=1.62,1.8,1.98` (extracted).

====================== ============ ============ ============
Condition              Offset at    Shift from   Trim step
                       code 30      27 C, 1.8 V
====================== ============ ============ ============
0 C, 1.62 to 1.98 V    +0.003 to    +0.062 to    0.169 to
                       +0.010 mV    +0.068 mV    0.170 mV
27 C, 1.62 to 1.98 V   -0.071 to    -0.013 to    0.181 to
                       -0.057 mV    +0.001 mV    0.182 mV
70 C, 1.62 to 1.98 V   -0.251 to    -0.192 to    0.198 to
                       -0.194 mV    -0.135 mV    0.199 mV
====================== ============ ============ ============

The trim step is the range from code 0 to code 63 over 63. It is 7% below
its 27 C value at 0 C and 9% above it at 70 C, so a part whose untrimmed
offset is Vos drifts after trim by about +0.07 Vos at 0 C and -0.09 Vos at
70 C, besides the nominal part's own shift in the table. That shift,
about -0.15 mV at 70 C, comes mostly from the buffer's source running
further above its sink when hot (doc/design.rst section 3.5). Over the
20 seeds of run F, trimmed at tt, the worst part reads -0.306 mV at
70 C, just beyond the 0.3 mV of the trim row, which is held at 27 C
alone. A part further out, at +2.3 mV (3 sigma of the 200-seed run B),
moves by about -0.36 mV at 70 C. At the fs corner with high passives the
nominal part reads -0.329 mV at 70 C after a trim at 27 C (section
4.3). A part that
must hold 0.3 mV over temperature is best trimmed at its operating
temperature, or biased with an iref that rises with absolute
temperature, which holds the step; neither was simulated here.

8.4 Power-up
------------

The bias comes from iref, and the channel starts from a supply ramp with
no start-up circuit. In the channel bench the supply and the trim code
ramp up together over 5 us, the 5 uA of iref arrives 10 us later, and
vout comes within 1 mV of its rest level 14.9 us after iref at tt, and
14.4 us (ff_hot) to 15.5 us (ss_cold) over the sign-off corners (run A).
Most of that time goes to charging the gates on vbp, the buffer source's
and its replica's 19,200 um2 among them, from iref. A conversion should
not start before then.

8.5 Source impedance at vin
---------------------------

The phase margin of section 4.2 is read with vin on the reference source
itself. A resistance in series with vin forms a low-pass filter with the
pair's 1.3 pF of gate capacitance, whose pole comes near the unity-gain
frequency and takes phase from the follower's loop. With 1 kohm the
unity-gain margin is 72.4 deg at worst (ff_hot, run A). With 10 kohm it
falls to 55.3 deg at ff_hot on the schematic (`signoff sim
signoff/preamp.toml unity_source --schematic --at rsource=10k`). Any
resistance between the electrode and vin, such as a protection resistor,
should therefore be bypassed to ref or ground at vin, so that vin sees
1 kohm or less above 1 MHz. The coupling capacitor itself (318 nF for
1 Mohm, doc/design.rst section 7.4) is well under 1 ohm there.

9 Layout
========

Every cell is drawn by a Magic script in layout/ from the PDK's device
generators, and the channel's benches simulate every cell from its
extracted netlist (capacitance only). The pair is an ABBA/BAAB array of
40 fingers with dummies in one n-well on the tail, inside a p+ substrate
ring, and its drain tracks swap order between the two rows, so dp1 and
dp2 carry the same extracted capacitance to every net within 5%. The DAC
is a 7 x 9 common-centroid array with the LSB at the centre and a ring of
36 dummies. In amp_output the buffer's source and sink are each
interleaved with their bias replica in one row, with their degeneration
resistors in ABBA order, and Cc has its bottom plate on vout. The vbt
diode's 64 units in bias_mirror are the DAC's unit device in one
orientation, and feedback_network has R9 in the middle of its nine
series units with a dummy at each end. The following table gives the
cells from run E, in which all five pass DRC and LVS, each with its own
row on its extracted netlist.

================= =============== ========== ============================== ============== ========
Cell              Size (um)       Area (um2) Row                            Limit          Worst
================= =============== ========== ============================== ============== ========
bias_mirror       115.0 x 40.4    4,643      tail and DAC unit current      <= 10%         5.9%
                                             against iref
amp_input         158.7 x 80.8    12,817     first-stage transconductance   >= 110 uS      147 uS
amp_output        445.1 x 188.6   84,113     buffer source less sink,       <= 0.3%        0.141%
                                             sigma of 20 seeds
trim_dac          104.3 x 50.0    5,217      DNL, 20 seeds                  <= 1 LSB       0.48 LSB
feedback_network  46.0 x 184.1    8,463      ratio, 3 sigma of 20 seeds     9.95 to 10.1   9.974
================= =============== ========== ============================== ============== ========

The channel's cells take 115,253 um2 before wiring between them.

.. figure:: bias_mirror.png

   Figure 7. bias_mirror, 115.0 x 40.4 um.

.. figure:: amp_input.png

   Figure 8. amp_input, 158.7 x 80.8 um.

.. figure:: amp_output.png

   Figure 9. amp_output, 445.1 x 188.6 um.

.. figure:: trim_dac.png

   Figure 10. trim_dac, 104.3 x 50.0 um.

.. figure:: feedback_network.png

   Figure 11. feedback_network, 46.0 x 184.1 um.

10 Verification status
======================

Every row of the specification is met in run A on the extracted layouts
of all five cells, and the cells' own rows and DRC and LVS in run E.
signoff/pending, which CI prints, holds only parts of the chopped mode:
the chopper, its driver and the lead capacitor, which are not drawn, and
chop_clock's flow with its six locked rows. What was not run is listed
here.

- Antenna and density rules are not run on the drawn cells.
- The nets between cells carry estimated wire loads (spice/), since the
  channel has no top-level layout that joins the five cells.
- Extraction is of capacitance only; the wire resistance of the drawn
  cells is not extracted.
- Noise is from .noise, because ngspice has no noise in transient; the
  channel has no clocked block inside it.
- Each sign-off corner is run once, and mismatch is sampled at tt alone
  (20 seeds in CI, 200 in run B).
- Magic adds 0.193 pF of metal 3 to metal 4 overlap under Cc's plates,
  which the kit's MIM model already holds, so the extracted Cc reads
  about 4% high. The sign-off simulates Magic's extraction as it is. With
  that one coupling taken out (`make plate-check`), the unity-gain phase
  margin is 73.3 deg at ff_hot and the UGB 5.34 MHz at ss_hot, and every
  row of the openloop, unity_loop and channel_loop benches still holds.
- CMRR is held at tt with the 5 uA bench current only; section 4.3
  gives it over the bench current's tolerance and at the crossings.

Three planted faults, each a patch applied to a copy, check that the
sign-off sees a designer's slip. Each is caught in its run.

=============== ================================== ===================== ============
Fault           Slip                               Caught by             Run
=============== ================================== ===================== ============
miller_cc       Cc returned to out1 as a plain     phase margin, 37.2    A
                Miller capacitor                   deg at ff_hot
m6_min_length   M6 at the kit's minimum length,    DC gain, 57.3 dB at   A
                0.15 um                            ff_hot
pair_fingers    one pair finger wired to the       LVS                   E
                other side in the layout
=============== ================================== ===================== ============

The M6 fault keeps the bias working, so every figure is still printed,
and it moves the model with the transistors. On a patched copy
(`signoff sim signoff/preamp.toml openloop model --corner tt,ff_hot`) the
openloop bench reads an A0 of 65.27 dB at tt and 57.31 dB at ff_hot, and
the model 65.27 and 57.31 dB, against 78.71 and 73.74 dB without it. The
model's second stage falls from 37.9 to 24.3 dB at tt, because M6's
output conductance takes the conductance at vout from 11.5 to 70.9 uS.
