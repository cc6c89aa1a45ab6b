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
noise channel model --corner` with the nine crossing corners (the command
of `make crossings`, run with -j 4). Every cell is simulated from its
extracted layout (capacitance only), with the estimated wire loads
between cells.

================== ===== ===== ===== ===== ===== ===== ===== ===== =====
Corner             A0    UGB   PM 1  PM 10 Noise Rest  Pair  Tail  CMRR
                   (dB)  (MHz) (deg) (deg) (uV)  (uV)  (mV)  (mV)  (dB)
================== ===== ===== ===== ===== ===== ===== ===== ===== =====
ff_1v62_hot_low    76.6  5.73  67.6  80.2  3.71  0.79  216   463   57.1
ss_1v62_cold_low   81.2  7.07  70.3  79.9  3.03  0.65  461   203   85.9
ff_1v98_cold_high  81.8  5.70  78.9  79.2  2.69  0.57  311   720   75.0
fs_1v62_hot_high   70.5  4.52  78.2  80.4  3.28  0.90  93    519   43.1
fs_1v98_hot_low    69.5  5.39  66.6  80.3  3.84  0.86  109   876   42.4
fs_1v98_cold_low   77.8  6.25  66.7  79.5  3.28  0.71  217   776   58.3
sf_1v62_hot_high   82.0  5.61  81.0  80.0  2.93  0.61  438   251   79.9
sf_1v98_hot_low    80.5  6.44  69.0  80.0  3.45  0.73  453   608   81.4
sf_1v98_cold_low   81.6  7.35  70.6  79.7  2.97  0.63  561   508   89.6
================== ===== ===== ===== ===== ===== ===== ===== ===== =====

PM 1 is the unity-gain margin, PM 10 the margin of the gain-of-10 loop,
Noise the worst of trim codes 0, 32 and 63, Rest the noise of every
source outside amp_input at code 32, and Pair and Tail the pair_headroom
and tail_headroom figures.

Every row held at every CI corner also holds at every crossing corner.
The tightest are the DC gain (69.5 dB against 66 dB), the UGB (4.52 MHz
against 4 MHz), the pair margin (93 mV against the 80 mV of the project
row) and the noise outside amp_input (0.90 uVrms against 1.2 uVrms), all
at fs. The CMRR falls to 42 dB at fs, where the pair devices' VSD differ
most. The specification sets CMRR at typical only, where it reads
85.7 dB, so the crossings print it without a bound. The model bench's
split of the common-mode current at these corners is in the datasheet,
section 4.3.

The model rows hold at every crossing as well. The model's gain error
differs from the transistors' by 0.0012% at most (ff_1v62_hot_low),
and its untrimmed mean lies within 0.0078 mV of the nominal channel's
(fs_1v98_hot_low), against the 0.02 mV of the model_offset row. A first
run on the extracted amp_output, with the buffer's nominal term still
taken from copies of the schematic's groups, read that figure outside
0.02 mV at six of the nine corners (section 3).

2.1 Channel bench
-----------------

The channel bench reads the closed-loop gain from a 50 mV rising step
and a 20 mV falling step, and settles the 10 pF plate after a 50 mV
falling step. The following table gives its figures from the same run,
on the same extracted cells.

================== ====== ====== ====== ===== ===== ======== ===== =====
Corner             Gain   Gain   Gain   Settl Settl Power-up x min Shift
                   rise   fall   50 mV  rise  fall  (us)     (mV)  (uV)
                                        (us)  (us)
================== ====== ====== ====== ===== ===== ======== ===== =====
ff_1v62_hot_low    9.973  9.961  9.901  1.59  0.76  10.29    259   29.4
ss_1v62_cold_low   9.986  9.985  9.970  1.39  0.08  10.81    427   0.4
ff_1v98_cold_high  9.990  9.989  9.971  1.61  0.76  10.32    311   0.8
fs_1v62_hot_high   10.024 10.040 9.809  1.86  1.06  10.29    171   31.8
fs_1v98_hot_low    9.928  9.855  9.650  1.59  0.93  9.79     208   53.8
fs_1v98_cold_low   9.976  9.965  9.930  1.43  0.74  10.05    329   0.3
sf_1v62_hot_high   9.990  9.988  9.962  1.76  0.26  10.65    291   0.3
sf_1v98_hot_low    9.986  9.984  9.955  1.52  0.10  10.19    326   0.8
sf_1v98_cold_low   9.987  9.985  9.971  1.37  0.10  10.65    446   0.2
================== ====== ====== ====== ===== ===== ======== ===== =====

Gain rise and fall are the closed_loop_gain figures, Gain 50 mV the
large-signal gain of the falling step that the plate settles after,
Settl the settling time of each sign, Power-up the time from iref to
vout within 1 mV of rest, x min the lowest buffer node while the switch
connects a plate at 0 V, and Shift the largest move of vout once the
switch opens.

Every channel row holds at every crossing corner except the closed-loop
gain at fs_1v98_hot_low, which the specification holds at tt alone. The
gain at that corner is 9.886 at ref and rises with vout by about 1.9%
from the low end of the linear range to 1.6 V (section 2.2), so the
20 mV falling step reads 9.855 and the rising step 9.928. The longest
settling (1.86 us against 5 us) and the lowest buffer node (171 mV
against -300 mV) are both at fs_1v62_hot_high.

2.2 Linear output range
-----------------------

`make output-range` sweeps the closed-loop channel's input at code 32
and takes the linear output range as the span of vout over which the
incremental gain stays within 1% of its value at ref. The following table
gives the range from that run on this revision (every cell extracted),
together with the levels of vout that the channel bench reaches 20 mV
below ref and 50 mV above it, and their distance to each end. The
sign-off corners are from `signoff sim signoff/preamp.toml channel
--corner tt,ss_cold,ss_hot,ff_cold,ff_hot` and the crossings from the run
of section 2.1.

================== ======= ====== ====== ======= ====== ======= ======
Corner             Gain    Low    High   vout at Above  vout at Below
                   at ref  end    end    -20 mV  low    +50 mV  high
                           (V)    (V)    (V)     (mV)   (V)     (mV)
================== ======= ====== ====== ======= ====== ======= ======
tt                 9.986   0.135  1.656  0.398   263    1.097   559
ss_cold            9.990   0.121  1.487  0.397   276    1.097   390
ss_hot             9.990   0.146  1.466  0.396   250    1.095   371
ff_cold            9.981   0.131  1.840  0.400   269    1.099   741
ff_hot             9.967   0.180  1.822  0.400   220    1.098   724
ff_1v62_hot_low    9.966   0.179  1.462  0.400   221    1.098   364
ss_1v62_cold_low   9.985   0.124  1.482  0.400   276    1.099   383
ff_1v98_cold_high  9.990   0.127  1.844  0.397   270    1.096   748
fs_1v62_hot_high   10.036  0.213  1.433  0.391   178    1.093   340
fs_1v98_hot_low    9.886   0.357  1.836  0.405   48     1.099   737
fs_1v98_cold_low   9.970   0.155  1.841  0.401   246    1.099   742
sf_1v62_hot_high   9.989   0.142  1.467  0.396   254    1.096   371
sf_1v98_hot_low    9.985   0.146  1.822  0.399   253    1.098   724
sf_1v98_cold_low   9.986   0.123  1.841  0.400   277    1.099   742
================== ======= ====== ====== ======= ====== ======= ======

The highest low end is 0.357 V at fs_1v98_hot_low and the lowest high
end 1.433 V at fs_1v62_hot_high. Both steps of the gain row keep vout
inside the range at every corner, the falling one by 48 mV at
fs_1v98_hot_low. At that corner the gain is not flat inside the range
but rises steadily with vout, which sets the low end well above the
0.12 to 0.18 V of the sign-off corners.

3 Failures met
==============

The first crossing run, before the pair was re-sized, gave A0 = 60.9 dB, a
UGB of 3.81 MHz and a CMRR of 27 dB at fs_1v62_hot_high, with the pair
34 mV from saturation (section 14 of doc/failures.rst). The project row
pair_headroom keeps that case covered at the CI corners.

The channel bench first read its falling gain from a 50 mV step, which
takes vout to 0.1 V, below the output stage's linear range. That gain
read 9.582 at fs_1v98_hot_low, 9.748 at fs_1v62_hot_high and 9.894 at
ff_1v62_hot_low (doc/failures.rst, note 23). The gain row now reads a
20 mV falling step, and the 50 mV step is kept for the plate's settling
and printed as closed_loop_gain_large. With the plate preset to vdd
during the falling level windows, the 20 mV step still read 9.780 at
fs_1v98_hot_low against 9.855 from the DC sweep, through leakage of the
open switch (doc/failures.rst, note 25).

With the buffer bias degenerated, the noise outside amp_input first read
1.223 uVrms at fs_1v62_hot_high, above the project row's 1.2 uVrms, from
the iref mirror. MN0 and MN5 were lengthened to 8/8 um, which gives
0.90 uVrms (doc/failures.rst, note 22).

The first run with amp_output simulated from its layout read the
model_offset figure at -0.052 mV at sf_1v98_hot_low and +0.038 mV at
fs_1v62_hot_high, outside 0.02 mV at six of the nine corners. The
model's copies of the schematic's eight-finger MS and MP6 did not carry
the current of the extracted cell's separate fingers. The buffer's
nominal term now comes from amp_output alone (doc/failures.rst, note 31).
