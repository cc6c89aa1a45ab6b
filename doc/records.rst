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
Untrimmed offset mean              -0.253 mV    model, sum of nominal sources
Untrimmed offset sigma             0.696 mV     model, replica mismatch runs
DAC step, input-referred           0.175 mV     model, DAC block run and gm1
DAC unit current sigma             3.72 %       model, 64 replica units
Parts drawn                        10,000       model
Parts outside the trim range       0            model
Parts within 0.3 mV after trim     10,000       model
Yield within 0.3 mV                100 %        model
Trimmed offset, lowest             -0.154 mV    model
Trimmed offset, highest            0.144 mV     model
================================== ============ ==============================

No part failed. The largest residual is LSB/2 plus the DNL of that part's
DAC at its code, about 0.88 LSB, which leaves 0.15 mV of margin to the
row. The 10,000 parts drawn have a mean of -0.244 mV and a sigma of
0.699 mV. The histogram before and after trim is doc/offset_histogram.png,
made by `make plots` from its own model run (10,000 parts, seed 1) and its
own 200-seed trim run on transistors.

2 Trim on transistors over 200 seeds
====================================

`make mismatch-200` runs the trim bench at tt over 200 mismatch seeds (the
production search on preamp_channel, one ngspice process a seed), with
amp_input and trim_dac extracted and the other cells schematic. It took
4 min 26 s on five cores, beside two single-core runs, and gave the same
figures to the last digit as an earlier run on netlists of the same circuit.

The following table gives the result beside the model's prediction.

================================== ================ ==============
Figure                             200 seeds        Model
================================== ================ ==============
Seeds that failed to run or trim   0                (0 of 10,000)
Untrimmed offset mean              -0.245 mV        -0.253 mV
Untrimmed offset sigma             0.642 mV         0.696 mV
Trimmed offset, lowest             -0.091 mV        -0.154 mV
Trimmed offset, highest            0.118 mV         0.144 mV
Seeds outside 0.3 mV after trim    0                0
Untrimmed over half-range, 3 sigma 0.393
Closed-loop gain, 3 sigma          9.960 to 10.013
================================== ================ ==============

Every seed trims within 0.3 mV, with 0.18 mV of margin. The model's
untrimmed sigma is 8% above the transistors', inside the sampling error
of a 64-replica sigma (about 9%). The model's step of 0.175 mV equals the
transistors' mean step of 0.175 mV (sigma 0.004 mV), taken from each
seed's untrimmed offset over its offset_to_range, for the 167 seeds whose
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

The figures are from `make trim-drift` on the circuit of commit 43a86ab,
with amp_input and trim_dac extracted and the other cells schematic. The
run took 5 min 23 s on two cores. The buffer bias is being reworked, so
these figures will be replaced, and the target prints its tables ready
to be pasted here.

The following table gives the 20 parts, worst first, as input offsets in
mV with the code held from the trim at 27 C and 1.8 V. Worst is the
largest offset in magnitude over the trim condition and the four others.

==== ==== ========== ========== ======= ====== ====== ====== ====== ======
Part Code Untrimmed  Untrimmed  Trimmed 0 C    70 C   1.62 V 1.98 V Worst
          (trim run) (read run)
==== ==== ========== ========== ======= ====== ====== ====== ====== ======
10   36   +0.770     +0.770     -0.060  +0.001 -0.193 -0.034 -0.084 -0.193
9    34   +0.389     +0.389     -0.061  +0.004 -0.192 -0.041 -0.079 -0.192
5    33   +0.183     +0.183     -0.059  -0.019 -0.162 -0.037 -0.078 -0.162
19   37   +1.007     +1.007     +0.077  +0.157 -0.083 +0.100 +0.056 +0.157
18   31   -0.117     -0.117     -0.045  -0.015 -0.132 -0.027 -0.060 -0.132
15   32   +0.045     +0.045     -0.030  -0.001 -0.126 -0.007 -0.049 -0.126
7    32   +0.046     +0.046     -0.064  -0.059 -0.119 -0.035 -0.088 -0.119
16   28   -0.687     -0.687     -0.054  -0.057 -0.086 -0.041 -0.065 -0.086
4    24   -1.315     -1.315     +0.057  +0.016 +0.078 +0.072 +0.047 +0.078
1    32   +0.113     +0.113     +0.012  +0.044 -0.074 +0.033 -0.006 -0.074
12   32   +0.092     +0.092     +0.012  +0.037 -0.074 +0.035 -0.008 -0.074
14   32   +0.110     +0.110     +0.006  +0.027 -0.073 +0.029 -0.013 -0.073
8    32   +0.070     +0.070     -0.004  +0.005 -0.063 +0.021 -0.026 -0.063
6    33   +0.292     +0.292     +0.027  +0.052 -0.051 +0.051 +0.006 +0.052
11   31   -0.087     -0.087     +0.011  +0.024 -0.047 +0.033 -0.008 -0.047
13   29   -0.384     -0.384     +0.019  +0.006 -0.010 +0.040 +0.001 +0.040
17   25   -1.133     -1.133     +0.022  -0.010 +0.037 +0.036 +0.010 +0.037
20   27   -0.751     -0.751     +0.011  -0.021 +0.004 +0.029 -0.003 +0.029
3    28   -0.602     -0.602     +0.015  +0.014 -0.022 +0.028 +0.004 +0.028
2    29   -0.424     -0.424     +0.005  -0.023 +0.000 +0.027 -0.014 +0.027
==== ==== ========== ========== ======= ====== ====== ====== ====== ======

No part goes beyond 0.3 mV. The worst is seed 10, at -0.193 mV at 70 C,
which leaves 0.107 mV of margin. From its trimmed value a part moves by
-0.160 to +0.020 mV at 70 C, by -0.042 to +0.080 mV at 0 C, by +0.013
to +0.028 mV at 1.62 V and by -0.024 to -0.011 mV at 1.98 V. Eighteen
of the 20 parts move down at 70 C, where the nominal part's own shift
and the larger trim step add for parts trimmed above midscale.

The nominal part (no mismatch) was run the same way at the fs corner
with high passives, trimmed at 27 C and 1.62 V and read at 0 C and 70 C
(1.62 V) and at 1.98 V (27 C). This case sets the drift budget of the
chopped variant. The following table gives the result of the same run.

=============== ==== ========== ========== ======= ====== ====== ====== ======
Part            Code Untrimmed  Untrimmed  Trimmed 0 C    70 C   1.98 V Worst
                     (trim run) (read run)
=============== ==== ========== ========== ======= ====== ====== ====== ======
fs_1v62_27_high 29   -0.464     -0.464     -0.027  +0.039 -0.473 -0.101 -0.473
=============== ==== ========== ========== ======= ====== ====== ====== ======

The nominal part fails at 70 C. Its trimmed offset of -0.027 mV moves to
-0.473 mV, 0.173 mV beyond the row, while it moves by +0.066 mV at 0 C
and by -0.074 mV at 1.98 V. The untrimmed offset moves from -0.464 mV
at 27 C to -0.959 mV at 70 C, so the drift is the channel's own offset
at that corner and not the trim step, which changes the held correction
by about 0.05 mV. The trimmed row is held at 27 C alone, so sign-off is
not affected.
