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

The following table gives the figures of one `make crossings` run on this
revision (openloop, unity_loop, channel_loop, noise and channel at each
crossing corner). amp_input and trim_dac are simulated from their
extracted layouts (capacitance only), and bias_mirror, amp_output and
feedback_network from their schematics with the estimated wire loads.

================== ===== ===== ===== ===== ====== ====== ===== ===== ===== ===== =====
Corner             A0    UGB   PM 1  PM 10 Noise  Gain   Settl Pair  Tail  x min CMRR
                   (dB)  (MHz) (deg) (deg) (uV)          (us)  (mV)  (mV)  (mV)  (dB)
================== ===== ===== ===== ===== ====== ====== ===== ===== ===== ===== =====
ff_1v62_hot_low    76.1  5.91  67.3  79.8  3.88   9.972  1.46  216   464   -10   57.0
ss_1v62_cold_low   80.3  7.00  67.4  79.1  3.24   9.985  1.24  461   204   175   85.1
ff_1v98_cold_high  80.7  5.40  72.0  77.8  2.96   9.989  1.35  311   720   101   74.9
fs_1v62_hot_high   70.2  4.45  74.9  79.6  3.67   10.021 1.62  94    519   -39   43.5
fs_1v98_hot_low    69.2  5.58  66.2  79.8  4.05   9.927  1.46  109   876   -41   42.3
fs_1v98_cold_low   77.2  6.33  64.2  78.8  3.50   9.975  1.27  217   776   76    58.2
sf_1v62_hot_high   81.0  5.29  76.4  78.9  3.15   9.989  1.51  439   252   47    80.3
sf_1v98_hot_low    79.7  6.55  68.0  79.5  3.61   9.985  1.38  453   608   50    81.3
sf_1v98_cold_low   80.7  7.25  66.8  78.7  3.16   9.986  1.20  561   508   181   89.2
================== ===== ===== ===== ===== ====== ====== ===== ===== ===== ===== =====

PM 1 is the unity-gain margin, PM 10 the margin of the gain-of-10 loop,
Pair and Tail the pair_headroom and tail_headroom figures, and x min the
lowest buffer node while the switch connects a plate at 0 V.

Every binding row holds at every crossing corner. The tightest are the DC
gain (69.2 dB against 66 dB), the UGB (4.45 MHz against 4 MHz) and the
pair margin (94 mV against the 80 mV of the project row), all at fs. The
CMRR falls to 42 dB at fs, where the pair devices' VSD differ most. The
specification sets CMRR at typical only, where it reads 84.9 dB, so the
crossings print it without a bound.

3 Failures met
==============

The first crossing run, before the pair was re-sized, gave A0 = 60.9 dB, a
UGB of 3.81 MHz and a CMRR of 27 dB at fs_1v62_hot_high, with the pair
34 mV from saturation (section 14 of doc/failures.rst). The project row
pair_headroom keeps that case covered at the CI corners.
