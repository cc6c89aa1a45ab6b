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
model takes every parameter from the bench's block runs at tt, with
amp_input and trim_dac extracted and the other cells schematic.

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
amp_input and trim_dac extracted and the other cells schematic. It took
6 min with three jobs, beside five other single-core runs.

The following table gives the result beside the model's prediction.

================================== ================ ==============
Figure                             200 seeds        Model
================================== ================ ==============
Seeds that failed to run or trim   0                (0 of 10,000)
Untrimmed offset mean              -0.104 mV        -0.121 mV
Untrimmed offset sigma             0.634 mV         0.669 mV
Trimmed offset, lowest             -0.102 mV        -0.140 mV
Trimmed offset, highest            0.103 mV         0.137 mV
Seeds outside 0.3 mV after trim    0                0
Untrimmed over half-range, 3 sigma 0.351
Closed-loop gain, 3 sigma          9.956 to 10.015
================================== ================ ==============

Every seed trims within 0.3 mV, with 0.19 mV of margin. The model's
untrimmed sigma is 6% above the transistors', inside the sampling error
of a 64-replica sigma (about 9%). The model's mean, which now includes
the pair's own nominal term, is 0.017 mV below the 200 seeds' mean,
inside that mean's standard error of 0.045 mV, and the model bench holds
it within 0.003 mV of the nominal channel at every sign-off corner (the
model_offset row). The model's step of 0.181 mV equals the transistors'
mean step of 0.182 mV (sigma 0.002 mV), taken from each seed's untrimmed
offset over its offset_to_range, for the 179 seeds whose offset_to_range
is above 0.02 in magnitude.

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
amp_input and trim_dac extracted and the other cells schematic. The
target prints its tables as they stand here.

The following table gives the 20 parts, worst first, as input offsets in
mV with the code held from the trim at 27 C and 1.8 V. Worst is the
largest offset in magnitude over the trim condition and the four others.

==== ==== ========== ========== ======= ====== ====== ====== ====== ======
Part Code Untrimmed  Untrimmed  Trimmed 0 C    70 C   1.62 V 1.98 V Worst
          (trim run) (read run)
==== ==== ========== ========== ======= ====== ====== ====== ====== ======
11   35   +0.558     +0.558     -0.043  +0.018 -0.157 -0.029 -0.056 -0.157
8    34   +0.354     +0.354     -0.066  -0.030 -0.151 -0.049 -0.081 -0.151
5    38   +1.190     +1.190     +0.039  +0.139 -0.125 +0.055 +0.025 +0.139
6    34   +0.433     +0.433     -0.043  -0.007 -0.119 -0.031 -0.054 -0.119
14   33   +0.195     +0.195     -0.042  -0.013 -0.118 -0.027 -0.056 -0.118
10   29   -0.531     -0.531     -0.092  -0.114 -0.093 -0.079 -0.102 -0.114
1    30   -0.352     -0.352     -0.083  -0.080 -0.108 -0.077 -0.088 -0.108
13   24   -1.244     -1.244     +0.085  +0.059 +0.094 +0.093 +0.080 +0.094
2    29   -0.386     -0.386     +0.073  +0.080 +0.035 +0.083 +0.064 +0.083
9    30   -0.225     -0.225     +0.040  +0.082 -0.044 +0.047 +0.034 +0.082
4    33   +0.334     +0.334     +0.043  +0.074 -0.030 +0.057 +0.031 +0.074
17   33   +0.260     +0.260     +0.053  +0.074 +0.002 +0.064 +0.043 +0.074
3    32   +0.144     +0.144     +0.057  +0.073 +0.011 +0.067 +0.048 +0.073
7    29   -0.405     -0.405     +0.041  +0.069 -0.025 +0.050 +0.032 +0.069
20   32   +0.074     +0.074     -0.004  +0.024 -0.067 +0.006 -0.012 -0.067
18   29   -0.420     -0.420     +0.042  +0.037 +0.018 +0.052 +0.033 +0.052
12   28   -0.660     -0.660     -0.028  -0.032 -0.050 -0.017 -0.037 -0.050
15   32   +0.081     +0.081     +0.008  +0.021 -0.044 +0.023 -0.004 -0.044
16   30   -0.257     -0.257     -0.019  -0.035 -0.028 -0.007 -0.029 -0.035
19   28   -0.664     -0.664     +0.010  +0.006 -0.010 +0.018 +0.004 +0.018
==== ==== ========== ========== ======= ====== ====== ====== ====== ======

No part goes beyond 0.3 mV. The worst is seed 11, at -0.157 mV at 70 C,
which leaves 0.143 mV of margin. From its trimmed value a part moves by
-0.164 to +0.009 mV at 70 C, by -0.026 to +0.100 mV at 0 C, by +0.006
to +0.017 mV at 1.62 V and by -0.015 to -0.005 mV at 1.98 V. Parts
trimmed above midscale move down at 70 C, where the nominal part's own
shift and the larger trim step add. The seeds draw other parts than
before the buffer's replicas moved into amp_output, because the order of
the devices in the netlist sets the order of the mismatch draws.

The nominal part (no mismatch) was run the same way at the fs corner
with high passives, trimmed at 27 C and 1.62 V and read at 0 C and 70 C
(1.62 V) and at 1.98 V (27 C). This case sets the drift budget of the
chopped variant. The following table gives the result of the same run.

=============== ==== ========== ========== ======= ====== ====== ====== ======
Part            Code Untrimmed  Untrimmed  Trimmed 0 C    70 C   1.98 V Worst
                     (trim run) (read run)
=============== ==== ========== ========== ======= ====== ====== ====== ======
fs_1v62_27_high 30   -0.365     -0.365     -0.085  -0.005 -0.445 -0.130 -0.445
=============== ==== ========== ========== ======= ====== ====== ====== ======

The nominal part fails at 70 C. Its trimmed offset of -0.085 mV moves to
-0.445 mV, 0.145 mV beyond the row, while it moves by +0.080 mV at 0 C
and by -0.045 mV at 1.98 V. The trimmed row is held at 27 C alone, so
sign-off is not affected, and the datasheet gives the drift (section
4.3).
