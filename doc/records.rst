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
