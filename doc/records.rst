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
Untrimmed offset mean              -0.154 mV    model, sum of nominal sources
Untrimmed offset sigma             0.669 mV     model, replica mismatch runs
DAC step, input-referred           0.181 mV     model, DAC block run and gm1
DAC unit current sigma             2.93 %       model, 64 replica units
Parts drawn                        10,000       model
Parts outside the trim range       0            model
Parts within 0.3 mV after trim     10,000       model
Yield within 0.3 mV                100 %        model
Trimmed offset, lowest             -0.143 mV    model
Trimmed offset, highest            0.136 mV     model
================================== ============ ==============================

No part failed. The largest residual is LSB/2 plus the DNL of that part's
DAC at its code, about 0.79 LSB, which leaves 0.16 mV of margin to the
row. The 10,000 parts drawn have a mean of -0.145 mV and a sigma of
0.672 mV. The histogram before and after trim is doc/offset_histogram.png,
made by `make plots` from its own model run (10,000 parts, seed 1) and its
own 200-seed trim run on transistors.

2 Trim on transistors over 200 seeds
====================================

`make mismatch-200` runs the trim bench at tt over 200 mismatch seeds (the
production search on preamp_channel, one ngspice process a seed), with
amp_input and trim_dac extracted and the other cells schematic. It took
6 min 9 s on four cores, beside two other single-core runs.

The following table gives the result beside the model's prediction.

================================== ================ ==============
Figure                             200 seeds        Model
================================== ================ ==============
Seeds that failed to run or trim   0                (0 of 10,000)
Untrimmed offset mean              -0.138 mV        -0.154 mV
Untrimmed offset sigma             0.632 mV         0.669 mV
Trimmed offset, lowest             -0.120 mV        -0.143 mV
Trimmed offset, highest            0.101 mV         0.136 mV
Seeds outside 0.3 mV after trim    0                0
Untrimmed over half-range, 3 sigma 0.355
Closed-loop gain, 3 sigma          9.956 to 10.015
================================== ================ ==============

Every seed trims within 0.3 mV, with 0.18 mV of margin. The model's
untrimmed sigma is 6% above the transistors', inside the sampling error
of a 64-replica sigma (about 9%). The model's step of 0.181 mV equals the
transistors' mean step of 0.182 mV (sigma 0.002 mV), taken from each
seed's untrimmed offset over its offset_to_range, for the 171 seeds whose
offset_to_range is above 0.02 in magnitude.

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

The figures are from `make trim-drift JOBS=3` on this revision, with
amp_input and trim_dac extracted and the other cells schematic. The
target prints its tables as they stand here.

The following table gives the 20 parts, worst first, as input offsets in
mV with the code held from the trim at 27 C and 1.8 V. Worst is the
largest offset in magnitude over the trim condition and the four others.

==== ==== ========== ========== ======= ====== ====== ====== ====== ======
Part Code Untrimmed  Untrimmed  Trimmed 0 C    70 C   1.62 V 1.98 V Worst
          (trim run) (read run)
==== ==== ========== ========== ======= ====== ====== ====== ====== ======
13   35   +0.543     +0.543     -0.066  -0.001 -0.186 -0.052 -0.078 -0.186
5    37   +0.960     +0.960     -0.018  +0.069 -0.167 -0.005 -0.031 -0.167
6    35   +0.613     +0.613     -0.048  +0.011 -0.160 -0.032 -0.063 -0.160
8    23   -1.428     -1.428     +0.087  +0.036 +0.136 +0.092 +0.084 +0.136
3    35   +0.683     +0.683     +0.057  +0.131 -0.071 +0.070 +0.046 +0.131
15   32   +0.038     +0.038     -0.035  +0.011 -0.124 -0.025 -0.044 -0.124
10   34   +0.423     +0.423     -0.026  +0.021 -0.121 -0.013 -0.038 -0.121
11   39   +1.355     +1.355     +0.014  +0.084 -0.114 +0.032 -0.003 -0.114
1    33   +0.328     +0.328     +0.059  +0.110 -0.039 +0.072 +0.048 +0.110
16   24   -1.308     -1.308     +0.032  -0.032 +0.094 +0.041 +0.025 +0.094
9    33   +0.311     +0.311     +0.051  +0.090 -0.031 +0.063 +0.039 +0.090
12   33   +0.341     +0.341     +0.047  +0.082 -0.036 +0.062 +0.034 +0.082
17   28   -0.625     -0.625     -0.061  -0.076 -0.070 -0.050 -0.071 -0.076
14   30   -0.181     -0.181     +0.060  +0.074 +0.011 +0.071 +0.049 +0.074
20   30   -0.235     -0.235     +0.032  +0.056 -0.025 +0.040 +0.025 +0.056
7    29   -0.477     -0.477     -0.033  -0.049 -0.035 -0.023 -0.042 -0.049
4    29   -0.443     -0.443     +0.035  +0.041 -0.001 +0.046 +0.027 +0.046
18   29   -0.438     -0.438     +0.019  +0.017 -0.007 +0.029 +0.010 +0.029
19   30   -0.294     -0.294     +0.016  +0.025 -0.025 +0.027 +0.006 +0.027
2    27   -0.853     -0.853     -0.012  -0.023 -0.022 -0.001 -0.021 -0.023
==== ==== ========== ========== ======= ====== ====== ====== ====== ======

No part goes beyond 0.3 mV. The worst is seed 13, at -0.186 mV at 70 C,
which leaves 0.114 mV of margin. From its trimmed value a part moves by
-0.149 to +0.062 mV at 70 C, by -0.064 to +0.087 mV at 0 C, by +0.005
to +0.018 mV at 1.62 V and by -0.017 to -0.003 mV at 1.98 V. Parts
trimmed above midscale move down at 70 C, where the nominal part's own
shift and the larger trim step add.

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
