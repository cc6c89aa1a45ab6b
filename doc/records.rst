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
Untrimmed offset mean              -0.121 mV    model, sum of nominal sources
Untrimmed offset sigma             0.669 mV     model, replica mismatch runs
DAC step, input-referred           0.181 mV     model, DAC block run and gm1
DAC unit current sigma             2.93 %       model, 64 replica units
Parts drawn                        10,000       model
Parts outside the trim range       0            model
Parts within 0.3 mV after trim     10,000       model
Yield within 0.3 mV                100 %        model
Trimmed offset, lowest             -0.140 mV    model
Trimmed offset, highest            0.137 mV     model
================================== ============ ==============================

No part failed. The largest residual is LSB/2 plus the DNL of that part's
DAC at its code, about 0.79 LSB, which leaves 0.16 mV of margin to the
row. The 10,000 parts drawn have a mean of -0.112 mV and a sigma of
0.672 mV. The histogram before and after trim is doc/offset_histogram.png,
made by `make plots` from its own model run (10,000 parts, seed 1) and its
own 200-seed trim run on transistors.

2 Trim on transistors over 200 seeds
====================================

`make mismatch-200` runs the trim bench at tt over 200 mismatch seeds (the
production search on preamp_channel, one ngspice process a seed), with
every cell extracted. It took about 21 min with four jobs, beside the
crossing run's four.

The following table gives the result beside the model's prediction.

================================== ================ ==============
Figure                             200 seeds        Model
================================== ================ ==============
Seeds that failed to run or trim   0                (0 of 10,000)
Untrimmed offset mean              -0.098 mV        -0.121 mV
Untrimmed offset sigma             0.638 mV         0.669 mV
Trimmed offset, lowest             -0.096 mV        -0.140 mV
Trimmed offset, highest            0.095 mV         0.137 mV
Seeds outside 0.3 mV after trim    0                0
Untrimmed over half-range, 3 sigma 0.352
Closed-loop gain, 3 sigma          9.959 to 10.014
================================== ================ ==============

Every seed trims within 0.3 mV, with 0.20 mV of margin. The model's
untrimmed sigma is 5% above the transistors', inside the sampling error
of a 64-replica sigma (about 9%). The model's mean is 0.023 mV below the
200 seeds' mean, inside that mean's standard error of 0.045 mV, and the
model bench holds it within 0.003 mV of the nominal channel at every
sign-off corner (the model_offset row). The model's step of 0.181 mV
equals the transistors' mean step of 0.181 mV (sigma 0.002 mV), taken
from each seed's untrimmed offset over its offset_to_range, for the 173
seeds whose offset_to_range is above 0.02 in magnitude.

The CI run's 20 seeds read an untrimmed sigma of 0.756 mV on this
revision, against 0.544 mV on the revision before, with every cell now
extracted. Extraction numbers the devices anew, so each seed draws its
mismatch onto other devices, and a sigma from 20 seeds has a standard
error of about 16%. The 200 seeds read 0.638 mV against 0.634 mV before.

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

The figures are from `make trim-drift JOBS=4` on this revision, with
every cell extracted. The target prints its tables as they stand here.

The following table gives the 20 parts, worst first, as input offsets in
mV with the code held from the trim at 27 C and 1.8 V. Worst is the
largest offset in magnitude over the trim condition and the four others.

==== ==== ========== ========== ======= ====== ====== ====== ====== ======
Part Code Untrimmed  Untrimmed  Trimmed 0 C    70 C   1.62 V 1.98 V Worst
          (trim run) (read run)
==== ==== ========== ========== ======= ====== ====== ====== ====== ======
8    39   +1.259     +1.259     -0.085  -0.011 -0.221 -0.067 -0.102 -0.221
16   35   +0.566     +0.566     -0.093  -0.053 -0.175 -0.079 -0.105 -0.175
7    33   +0.223     +0.223     -0.056  +0.000 -0.165 -0.043 -0.068 -0.165
12   35   +0.659     +0.659     +0.004  +0.066 -0.114 +0.016 -0.008 -0.114
5    34   +0.541     +0.541     +0.053  +0.108 -0.051 +0.067 +0.040 +0.108
13   26   -0.943     -0.943     +0.061  +0.013 +0.096 +0.070 +0.053 +0.096
18   33   +0.330     +0.330     +0.078  +0.096 +0.025 +0.092 +0.066 +0.096
19   32   +0.235     +0.235     +0.077  +0.095 +0.024 +0.089 +0.065 +0.095
9    29   -0.348     -0.348     +0.071  +0.090 +0.017 +0.081 +0.062 +0.090
17   21   -1.939     -1.939     -0.028  -0.075 +0.014 -0.025 -0.029 -0.075
3    31   -0.043     -0.043     +0.057  +0.043 +0.040 +0.074 +0.042 +0.074
11   29   -0.536     -0.536     -0.057  -0.069 -0.073 -0.045 -0.067 -0.073
1    29   -0.378     -0.378     +0.048  +0.066 -0.004 +0.058 +0.040 +0.066
14   34   +0.492     +0.492     +0.021  +0.059 -0.061 +0.035 +0.008 -0.061
10   29   -0.523     -0.523     -0.030  -0.027 -0.055 -0.022 -0.036 -0.055
15   28   -0.633     -0.633     +0.031  +0.052 -0.019 +0.036 +0.026 +0.052
2    29   -0.387     -0.387     +0.037  +0.019 +0.034 +0.051 +0.026 +0.051
4    27   -0.765     -0.765     +0.034  +0.040 +0.008 +0.038 +0.031 +0.040
20   30   -0.302     -0.302     +0.007  +0.021 -0.037 +0.016 +0.000 -0.037
6    24   -1.340     -1.340     +0.015  -0.015 +0.028 +0.023 +0.009 +0.028
==== ==== ========== ========== ======= ====== ====== ====== ====== ======

No part goes beyond 0.3 mV. The worst is seed 8, at -0.221 mV at 70 C,
which leaves 0.079 mV of margin. From its trimmed value a part moves by
-0.136 to +0.042 mV at 70 C, by -0.048 to +0.074 mV at 0 C, by +0.003
to +0.018 mV at 1.62 V and by -0.017 to -0.001 mV at 1.98 V. Parts
trimmed above midscale move down at 70 C, where the nominal part's own
shift and the larger trim step add. Seed 8 has the largest untrimmed
offset above midscale of the 20 (+1.259 mV, code 39). The seeds draw
other parts than on the revision before every cell was extracted,
because the order of the devices in the netlist sets the order of the
mismatch draws.

The nominal part (no mismatch) was run the same way at the fs corner
with high passives, trimmed at 27 C and 1.62 V and read at 0 C and 70 C
(1.62 V) and at 1.98 V (27 C). This case sets the drift budget of the
chopped variant. The following table gives the result of the same run.

=============== ==== ========== ========== ======= ====== ====== ====== ======
Part            Code Untrimmed  Untrimmed  Trimmed 0 C    70 C   1.98 V Worst
                     (trim run) (read run)
=============== ==== ========== ========== ======= ====== ====== ====== ======
fs_1v62_27_high 30   -0.364     -0.364     -0.084  -0.004 -0.443 -0.129 -0.443
=============== ==== ========== ========== ======= ====== ====== ====== ======

The nominal part fails at 70 C. Its trimmed offset of -0.084 mV moves to
-0.443 mV, 0.143 mV beyond the row, while it moves by +0.080 mV at 0 C
and by -0.045 mV at 1.98 V. The trimmed row is held at 27 C alone, so
sign-off is not affected, and the datasheet gives the drift (section
4.3).
