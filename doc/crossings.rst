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
of `make crossings`, run with -j 8). Every cell is simulated from its
extracted layout (capacitance only), with the estimated wire loads
between cells.

================== ===== ===== ===== ===== ===== ===== ===== ===== =====
Corner             A0    UGB   PM 1  PM 10 Noise Rest  Pair  Tail  CMRR
                   (dB)  (MHz) (deg) (deg) (uV)  (uV)  (mV)  (mV)  (dB)
================== ===== ===== ===== ===== ===== ===== ===== ===== =====
ff_1v62_hot_low    73.6  5.81  75.4  78.4  3.77  1.03  213   464   56.4
ss_1v62_cold_low   78.7  7.27  81.8  78.3  3.08  0.83  457   203   83.1
ff_1v98_cold_high  79.6  5.60  88.6  77.6  2.73  0.72  310   720   77.0
fs_1v62_hot_high   68.0  4.34  83.5  78.8  3.34  1.08  93    519   44.4
fs_1v98_hot_low    66.8  5.52  75.2  78.8  3.91  1.12  105   876   41.0
fs_1v98_cold_low   75.3  6.61  79.7  78.2  3.33  0.91  213   776   56.9
sf_1v62_hot_high   78.9  5.22  84.5  77.8  2.97  0.78  437   251   81.1
sf_1v98_hot_low    76.9  6.41  75.1  77.8  3.50  0.94  451   608   80.3
sf_1v98_cold_low   79.1  7.55  82.1  78.0  3.01  0.80  558   508   87.9
================== ===== ===== ===== ===== ===== ===== ===== ===== =====

PM 1 is the unity-gain margin, PM 10 the margin of the gain-of-10 loop,
Noise the worst of trim codes 0, 32 and 63, Rest the noise of every
source outside amp_input at code 32, and Pair and Tail the pair_headroom
and tail_headroom figures.

Every row held at every CI corner also holds at every crossing corner.
The tightest are the DC gain (66.8 dB against 66 dB), the UGB (4.34 MHz
against 4 MHz), the pair margin (93 mV against the 80 mV of the project
row) and the noise outside amp_input (1.12 uVrms against 1.2 uVrms), all
at fs. The DC gain at fs, 1.98 V, 70 C is low because the pair's output
conductance takes the first stage to 29.8 dB there. The unity-gain
follower crosses 0 dB once at every corner. The CMRR falls to 41 dB at
fs, where the pair devices' VSD differ most. The specification sets CMRR
at typical only, where it reads 81.4 dB, so the crossings print it
without a bound. The model bench's
split of the common-mode current at these corners is in the datasheet,
section 4.3.

The model rows hold at every crossing as well. The model's gain error
differs from the transistors' by 0.0034% at most (sf_1v98_hot_low),
and its untrimmed mean lies within 0.0095 mV of the nominal channel's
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
ff_1v62_hot_low    9.967  9.953  9.882  1.68  0.79  14.86    186   49.7
ss_1v62_cold_low   9.983  9.982  9.965  1.48  0.52  15.55    358   0.2
ff_1v98_cold_high  9.988  9.986  9.966  1.75  0.75  14.74    236   1.2
fs_1v62_hot_high   10.012 10.014 9.746  2.00  1.16  14.54    100   51.3
fs_1v98_hot_low    9.913  9.823  9.588  1.68  1.00  14.20    137   87.8
fs_1v98_cold_low   9.971  9.958  9.918  1.52  0.74  14.56    257   0.4
sf_1v62_hot_high   9.986  9.985  9.952  1.90  0.66  15.23    224   0.8
sf_1v98_hot_low    9.981  9.979  9.944  1.60  0.55  14.89    257   1.3
sf_1v98_cold_low   9.984  9.982  9.967  1.45  0.46  15.37    377   0.4
================== ====== ====== ====== ===== ===== ======== ===== =====

Gain rise and fall are the closed_loop_gain figures, Gain 50 mV the
large-signal gain of the falling step that the plate settles after,
Settl the settling time of each sign, Power-up the time from iref to
vout within 1 mV of rest, x min the lowest buffer node while the switch
connects a plate at 0 V, and Shift the largest move of vout once the
switch opens.

Every channel row holds at every crossing corner except the closed-loop
gain at fs_1v98_hot_low, which the specification holds at tt alone. The
gain at that corner is 9.862 at ref and rises with vout from the low end
of the linear range to 1.6 V (section 2.2), so the 20 mV falling step
reads 9.823 and the rising step 9.913. The longest settling (2.00 us
against 5 us) and the lowest buffer node (100 mV against -300 mV) are
both at fs_1v62_hot_high.

2.2 Linear output range
-----------------------

`make output-range` sweeps the closed-loop channel's input at code 32
and takes the linear output range as the span of vout over which the
incremental gain stays within 1% of its value at ref. The following table
gives the range from that run on this revision (every cell extracted),
together with the levels of vout that the channel bench reaches 20 mV
below ref and 50 mV above it, and their distance to each end. The
sign-off corners are from `signoff run signoff/preamp.toml` and the
crossings from the run of section 2.1.

================== ======= ====== ====== ======= ====== ======= ======
Corner             Gain    Low    High   vout at Above  vout at Below
                   at ref  end    end    -20 mV  low    +50 mV  high
                           (V)    (V)    (V)     (mV)   (V)     (mV)
================== ======= ====== ====== ======= ====== ======= ======
tt                 9.983   0.136  1.652  0.396   260    1.095   557
ss_cold            9.988   0.121  1.484  0.396   275    1.095   389
ss_hot             9.987   0.148  1.461  0.393   245    1.092   369
ff_cold            9.978   0.132  1.837  0.399   267    1.097   740
ff_hot             9.960   0.185  1.814  0.397   212    1.094   720
ff_1v62_hot_low    9.959   0.184  1.455  0.396   212    1.094   361
ss_1v62_cold_low   9.982   0.125  1.479  0.398   273    1.097   382
ff_1v98_cold_high  9.987   0.128  1.841  0.396   268    1.095   746
fs_1v62_hot_high   10.016  0.235  1.437  0.388   153    1.089   348
fs_1v98_hot_low    9.862   0.388  1.362  0.403   15     1.096   266
fs_1v98_cold_low   9.963   0.160  1.839  0.399   239    1.097   742
sf_1v62_hot_high   9.986   0.145  1.458  0.393   248    1.092   366
sf_1v98_hot_low    9.980   0.150  1.810  0.396   246    1.094   716
sf_1v98_cold_low   9.983   0.124  1.837  0.398   274    1.097   740
================== ======= ====== ====== ======= ====== ======= ======

The highest low end is 0.388 V and the lowest high end 1.362 V, both at
fs_1v98_hot_low. At that corner the gain is not flat inside the range but
rises steadily with vout, by 1% of its value at ref at 1.36 V and by
1.06% at most near 1.65 V, which sets both ends of its range. Both steps
of the gain row keep vout inside the range at every corner, the falling
one by 15 mV at fs_1v98_hot_low, less than the 24 mV by which a 3 sigma
untrimmed offset at tt moves the output. Everywhere else the falling
step keeps 153 mV or more.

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
