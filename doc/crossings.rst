.. ----------------------------------------------------------------------
.. crossings.rst  channel at the corners that CI leaves out
.. ----------------------------------------------------------------------

==============================
autumn-preamp crossing corners
==============================

1 Corners
=========

The five CI corners pair the slow process with the low supply and high
passives, and the fast process with the high supply and low passives. The
crossing corners below take the combinations that this leaves out, and the
kit's skewed fs and sf sets. crossings/crossings.toml adds them to the
channel's own configuration, so every locked and project row is judged
there too. The run is made outside CI with `make crossings`.

The following table gives the crossing corners.

================== ======= ======= =========== ========
Corner             Process Vdd (V) Temperature Passives
================== ======= ======= =========== ========
ff_1v62_hot_low    ff      1.62    70 C        low
ss_1v62_cold_low   ss      1.62    0 C         low
ff_1v98_cold_high  ff      1.98    0 C         high
fs_1v62_hot_high   fs      1.62    70 C        high
fs_1v98_hot_low    fs      1.98    70 C        low
fs_1v98_cold_low   fs      1.98    0 C         low
sf_1v62_hot_high   sf      1.62    70 C        high
sf_1v98_hot_low    sf      1.98    70 C        low
sf_1v98_cold_low   sf      1.98    0 C         low
================== ======= ======= =========== ========

The kit's fs set is the fast extreme of pfet_01v8_lvt and the slow one of
the NMOS devices, and sf the reverse. fs therefore sets the input pair's
margin, because the pair's VSG is smallest there while the mirror's VGS and
VGS6 are largest.

2 Results
=========

The following table gives the figures of one run on this revision,
`signoff sim crossings/crossings.toml openloop unity_loop channel_loop
noise channel --corner` with the nine crossing corners (the command of
`make crossings`, run with -j 5). amp_input and trim_dac are simulated
from their extracted layouts (capacitance only), and bias_mirror,
amp_output and feedback_network from their schematics with the
estimated wire loads.

================== ===== ===== ===== ===== ===== ===== ====== ====== ===== ===== ===== ===== =====
Corner             A0    UGB   PM 1  PM 10 Noise Rest  Gain   Gain   Settl Pair  Tail  x min CMRR
                   (dB)  (MHz) (deg) (deg) (uV)  (uV)  rise   fall   (us)  (mV)  (mV)  (mV)  (dB)
================== ===== ===== ===== ===== ===== ===== ====== ====== ===== ===== ===== ===== =====
ff_1v62_hot_low    76.6  5.89  65.3  79.7  3.71  0.79  9.973  9.894  1.57  215   463   179   57.1
ss_1v62_cold_low   81.2  7.23  68.0  79.4  3.03  0.65  9.986  9.970  1.38  461   203   351   85.9
ff_1v98_cold_high  81.8  5.79  76.8  78.7  2.69  0.57  9.990  9.971  1.60  311   720   227   74.9
fs_1v62_hot_high   70.5  4.61  76.3  79.9  3.28  0.90  10.024 9.748  1.85  93    518   92    43.1
fs_1v98_hot_low    69.5  5.55  64.3  79.7  3.84  0.86  9.927  9.582  1.58  109   876   123   42.4
fs_1v98_cold_low   77.8  6.43  64.4  79.0  3.28  0.71  9.976  9.929  1.42  217   776   245   58.3
sf_1v62_hot_high   82.0  5.66  79.0  79.5  2.92  0.61  9.990  9.961  1.75  438   251   220   79.8
sf_1v98_hot_low    80.4  6.59  66.7  79.5  3.45  0.73  9.986  9.955  1.50  453   608   247   81.4
sf_1v98_cold_low   81.6  7.50  68.2  79.1  2.97  0.63  9.987  9.971  1.36  561   508   365   89.6
================== ===== ===== ===== ===== ===== ===== ====== ====== ===== ===== ===== ===== =====

PM 1 is the unity-gain margin, PM 10 the margin of the gain-of-10 loop,
Noise the worst of trim codes 0, 32 and 63, Rest the noise of every
source outside amp_input at code 32, Gain rise and fall the closed-loop
gain for the rising and the falling 50 mV step, Settl the slower of the
two settling times, Pair and Tail the pair_headroom and tail_headroom
figures, and x min the lowest buffer node while the switch connects a
plate at 0 V.

Every row held at every CI corner also holds at every crossing corner,
except the closed-loop gain of the falling step, which the specification
holds at tt alone. The tightest of the others are the DC gain (69.5 dB
against 66 dB), the UGB (4.61 MHz against 4 MHz), the pair margin (93 mV
against the 80 mV of the project row) and the noise outside amp_input
(0.90 uVrms against 1.2 uVrms), all at fs. The CMRR falls to 42 dB at
fs, where the pair devices' VSD differ most. The specification sets CMRR
at typical only, where it reads 85.7 dB, so the crossings print it
without a bound.

3 Failures met
==============

The first crossing run, before the pair was re-sized, gave A0 = 60.9 dB, a
UGB of 3.81 MHz and a CMRR of 27 dB at fs_1v62_hot_high, with the pair
34 mV from saturation (section 14 of doc/failures.rst). The project row
pair_headroom keeps that case covered at the CI corners.

The falling step takes vout to 0.1 V, below the output stage's linear
range, and its gain reads 9.582 at fs_1v98_hot_low, 9.748 at
fs_1v62_hot_high and 9.894 at ff_1v62_hot_low, below the 9.9 that the
specification holds at tt, where it reads 9.963. At fs the NMOS M6 is
slow, so it needs more VDS for the same current and leaves the linear
range higher. No circuit change was made (doc/failures.rst, note 23),
and the datasheet gives the linear output range as an operating
condition.

With the buffer bias degenerated, the noise outside amp_input first read
1.223 uVrms at fs_1v62_hot_high, above the project row's 1.2 uVrms, from
the iref mirror. MN0 and MN5 were lengthened to 8/8 um, which gives
0.90 uVrms (doc/failures.rst, note 22).
