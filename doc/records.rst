.. ----------------------------------------------------------------------
.. records.rst  long records of the trim, outside CI
.. ----------------------------------------------------------------------

=====================================
autumn-preamp long records
=====================================

1 Trim yield of modelled parts
==============================

`make trim-yield` runs the model bench at tt, then draws 10,000 untrimmed
offsets from the model's mean and sigma (seed 1). Each part gets its own
DAC, with every one of its 63 units drawn from the model's unit sigma, and
is trimmed by the production search of preamp/trim.py on that DAC. The
model takes every parameter from the bench's block runs at tt, with every
cell extracted.

The following table gives the model's parameters and the result of the run
on this revision.

================================== ============ ==============================
Figure                             Value        Source
================================== ============ ==============================
Untrimmed offset mean              -0.327 mV    model, sum of nominal sources
Untrimmed offset sigma             0.728 mV     model, replica mismatch runs
DAC step, input-referred           0.181 mV     model, DAC block run and gm1
DAC unit current sigma             2.93 %       model, 64 replica units
Parts drawn                        10,000       model
Parts outside the trim range       0            model
Parts within 0.3 mV after trim     10,000       model
Yield within 0.3 mV                100 %        model
Trimmed offset, lowest             -0.147 mV    model
Trimmed offset, highest            0.147 mV     model
================================== ============ ==============================

No part failed. The largest residual is LSB/2 plus the DNL of that part's
DAC at its code, about 0.81 LSB, which leaves 0.15 mV of margin to the
row. The 10,000 parts drawn have a mean of -0.318 mV and a sigma of
0.731 mV. The histogram before and after trim is doc/offset_histogram.png,
made by `make plots` from its own model run (10,000 parts, seed 1) and its
own 200-seed trim run on transistors.

2 Trim on transistors over 200 seeds
====================================

`make mismatch-200` runs the trim bench at tt over 200 mismatch seeds (the
production search on preamp_channel, one ngspice process a seed), with
every cell extracted. It took about 4 min with eight jobs.

The following table gives the result beside the model's prediction.

================================== ================ ==============
Figure                             200 seeds        Model
================================== ================ ==============
Seeds that failed to run or trim   0                (0 of 10,000)
Untrimmed offset mean              -0.334 mV        -0.327 mV
Untrimmed offset sigma             0.754 mV         0.728 mV
Trimmed offset, lowest             -0.106 mV        -0.147 mV
Trimmed offset, highest            0.122 mV         0.147 mV
Seeds outside 0.3 mV after trim    0                0
Untrimmed over half-range, 3 sigma 0.455
Closed-loop gain, 3 sigma          9.956 to 10.011
================================== ================ ==============

Every seed trims within 0.3 mV, with 0.18 mV of margin. The model's
untrimmed sigma is 3.5% below the transistors', inside the sampling error
of a 64-replica sigma (about 9%). The model's mean is 0.007 mV above the
200 seeds' mean, inside that mean's standard error of 0.053 mV, and the
model bench holds it within 0.0044 mV of the nominal channel at every
sign-off corner (the model_offset row). The model's step of 0.181 mV
equals the transistors' mean step of 0.181 mV (sigma 0.002 mV), taken
from each seed's untrimmed offset over its offset_to_range, for the 180
seeds whose offset_to_range is above 0.02 in magnitude.

The CI run's 20 seeds read an untrimmed sigma of 0.787 mV on this
revision, and a sigma from 20 seeds has a standard error of about 16%.
The mean of -0.33 mV is mostly the buffer's source running above its
sink at out1 (doc/design.rst section 3.5).

3 Trimmed offset over temperature and supply
============================================

`make trim-drift` trims the 20 mismatch seeds of the trim bench at tt,
27 C and 1.8 V with the production search of preamp/trim.py, then reads
each part with its code held at 0 C and 70 C (1.8 V) and at 1.62 V and
1.98 V (27 C). The drift bench, benches/drift.py run by `signoff sim
records/drift.toml`, simulates each condition in an ngspice process of
its own. Its deck includes the sample's signoff header and then sets its
own .temp and supply. ngspice uses the last .temp of a deck, as
tests/test_drift.py shows with a resistor's temperature coefficient, and
the bench stops if ngspice reports a temperature other than the one
asked for.

signoff seeds each sample with `.option seed=N` in its header, N being
the sample's number, so every process of one sample simulates the same
part. Each part's untrimmed offset is read again in a fresh process at
27 C and 1.8 V, and the record requires it to equal the trim run's value
and the value that the trim bench itself prints for that seed, within
0.001 mV. In the run below both differences were 0.000000 mV.

The figures are from `make trim-drift JOBS=8` on this revision, with
every cell extracted. The target prints its tables as they stand here.

The following table gives the 20 parts, worst first, as input offsets in
mV with the code held from the trim at 27 C and 1.8 V. Worst is the
largest offset in magnitude over the trim condition and the four others.

==== ==== ========== ========== ======= ====== ====== ====== ====== ======
Part Code Untrimmed  Untrimmed  Trimmed 0 C    70 C   1.62 V 1.98 V Worst
          (trim run) (read run)
==== ==== ========== ========== ======= ====== ====== ====== ====== ======
8    39   +1.225     +1.225     -0.072  +0.052 -0.306 -0.078 -0.079 -0.306
7    33   +0.206     +0.206     -0.066  +0.025 -0.253 -0.077 -0.068 -0.253
16   30   -0.286     -0.286     -0.051  +0.045 -0.238 -0.065 -0.048 -0.238
15   28   -0.746     -0.746     -0.091  -0.021 -0.235 -0.109 -0.085 -0.235
14   32   +0.012     +0.012     -0.025  +0.070 -0.212 -0.037 -0.025 -0.212
5    31   -0.093     -0.093     +0.002  +0.112 -0.207 -0.010 +0.003 -0.207
19   31   -0.003     -0.003     +0.122  +0.195 -0.037 +0.110 +0.121 +0.195
12   35   +0.719     +0.719     +0.093  +0.189 -0.100 +0.081 +0.091 +0.189
1    28   -0.676     -0.676     -0.042  +0.017 -0.175 -0.057 -0.038 -0.175
18   31   -0.095     -0.095     -0.006  +0.067 -0.166 -0.018 -0.005 -0.166
10   26   -0.997     -0.997     -0.049  -0.001 -0.165 -0.067 -0.043 -0.165
4    30   -0.302     -0.302     -0.055  -0.010 -0.162 -0.071 -0.051 -0.162
3    29   -0.502     -0.502     -0.019  +0.026 -0.143 -0.027 -0.021 -0.143
20   28   -0.671     -0.671     +0.001  +0.062 -0.138 -0.016 +0.006 -0.138
6    24   -1.388     -1.388     -0.057  -0.048 -0.124 -0.072 -0.052 -0.124
9    29   -0.414     -0.414     +0.042  +0.114 -0.116 +0.030 +0.043 -0.116
2    27   -0.800     -0.800     +0.061  +0.097 -0.048 +0.050 +0.061 +0.097
17   20   -1.987     -1.987     +0.075  +0.057 +0.050 +0.055 +0.084 +0.084
13   20   -2.061     -2.061     +0.016  +0.040 -0.080 -0.004 +0.025 -0.080
11   28   -0.591     -0.591     +0.019  +0.031 -0.054 +0.007 +0.019 -0.054
==== ==== ========== ========== ======= ====== ====== ====== ====== ======

One part goes beyond 0.3 mV: seed 8 reads -0.306 mV at 70 C. It has the
largest untrimmed offset above midscale of the 20 (+1.225 mV, code 39).
From its trimmed value a part moves by -0.234 to -0.025 mV at 70 C, by
-0.018 to +0.124 mV at 0 C, by -0.020 to -0.006 mV at 1.62 V and by -0.007
to +0.009 mV at 1.98 V. Every part moves down at 70 C, because the
nominal part's own shift there is about -0.15 mV (datasheet section 8.3),
most of it from the buffer's source running further above its sink when
hot (doc/design.rst section 3.5), and parts trimmed above midscale move
furthest, where the larger trim step adds. The trimmed row is held at
27 C alone, so sign-off is not affected.

The nominal part (no mismatch) was run the same way at the fs corner
with high passives, trimmed at 27 C and 1.62 V and read at 0 C and 70 C
(1.62 V) and at 1.98 V (27 C). This case sets the drift budget of the
chopped variant. The following table gives the result of the same run.

=============== ==== ========== ========== ======= ====== ====== ====== ======
Part            Code Untrimmed  Untrimmed  Trimmed 0 C    70 C   1.98 V Worst
                     (trim run) (read run)
=============== ==== ========== ========== ======= ====== ====== ====== ======
fs_1v62_27_high 28   -0.592     -0.592     +0.065  +0.171 -0.329 +0.073 -0.329
=============== ==== ========== ========== ======= ====== ====== ====== ======

The nominal part fails at 70 C. Its trimmed offset of +0.065 mV moves to
-0.329 mV, 0.029 mV beyond the row, while it moves by +0.106 mV at 0 C
and by +0.008 mV at 1.98 V. The trimmed row is held at 27 C alone, so
sign-off is not affected, and the datasheet gives the drift (section
4.3).
