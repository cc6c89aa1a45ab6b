.. ----------------------------------------------------------------------
.. design_review.rst  review findings and the runs that cover them
.. ----------------------------------------------------------------------

===============================
autumn-preamp design review
===============================

1 Findings
==========

The plan was reviewed before design work by reading and hand calculation.
Each finding below gives the failing case, its severity, the fix and the
run that covers it, with that run's result now. Results are on the
schematic, from `signoff run signoff/preamp.toml` (section 3), except
where another run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 20 17

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result now
   * - R1
     - A pfet_01v8 pair (VT about -1.1 V at ss, 0 C) leaves the tail
       -0.09 to +0.03 V at 1.62 V with the input at 0.6 V.
     - serious
     - pfet_01v8_lvt pair, 200/4 um, each device's n-well on the common
       source.
     - `make pair-op` before sizing; openloop tail_headroom_mv, dc_gain
       and ugb at every corner; the crossing run at ff, 1.62 V, 70 C
     - tail keeps 0.317 V of VSD at ss, 1.62 V, 0 C (gate at 0.65 V);
       headroom 219 mV or more (project row tail_headroom); crossing run
       not yet made (pending)
   * - R2
     - A load cascode used as the buffer reaches only 1.1 to 2.3 gm1 and
       gives a lightly damped pole pair near 50 MHz.
     - serious
     - Separate PMOS common-gate buffer with its own source and sink,
       gm_cb = 2.7 gm1 at tt.
     - unity_loop, worst margin over every crossing; openloop ugb as the
       first crossing; fault miller_cc
     - 66.6 deg worst (ff_cold), one crossing at every corner; the fault
       reads 30.6 to 38.5 deg and is caught
   * - R3
     - A 48 nA unit and a sign-only search leave up to one step, and one
       seed in 20 misses 0.3 mV.
     - serious
     - Iu = 11 nA (LSB 0.16 mV), search ends with the bracketing compare.
     - trim bench over 20 seeds; tests/test_trim.py
     - trimmed offset -0.054 to +0.086 mV; tests pass
   * - R4
     - With no access to the network's top, channel_loop finds no
       crossing.
     - serious
     - sense port at the top of the network, probe between vout and sense.
     - channel_loop at every corner
     - 84.9 deg worst (ff_cold)
   * - R5
     - Mirror devices large enough for flicker put a doublet near the UGB
       and cost about 19 deg.
     - serious
     - Degenerated nfet_01v8_lvt mirror (8/2 um units over 15.2 kohm),
       in place of the plan's plain 16/8 um mirror.
     - unity_loop and noise at every corner
     - 66.6 deg and 4.14 uVrms worst
   * - R6
     - 1 GH alone with the input capacitance keeps the DC loop closed to
       about 320 Hz.
     - minor
     - 1 F from inn to AC ground, A0 read at 1 Hz, UGB as the first
       falling crossing.
     - openloop at every corner
     - A0 70.6 dB worst (ff_hot)
   * - R7
     - A fixed 10 pF beside the switched 10 pF halves the charge-sharing
       step.
     - minor
     - The channel bench loads vout only with the transmission gate, the
       wire estimate and the sampling capacitor.
     - channel settling at every corner
     - 1.51 us worst (ss_hot)
   * - R8
     - The common mode follows vin, so the gain error has a 1/CMRR term.
     - minor
     - The model adds the signed common-mode term.
     - model gain_error_diff_pct
     - model not built yet (pending)
   * - R9
     - The buffer's current crosses out1, so source-sink mismatch adds to
       the offset.
     - serious
     - Source 80/16 um and sink 2 x 16/20 um units, five of each, and a
       full-current replica for vbn.
     - trim bench offset_untrimmed sigma and trim_range
     - sigma 0.65 mV, 3 sigma over half-range 0.44
   * - S1
     - sense tied at the sampling capacitor's plate opens the loop when
       the SAR's switch opens. Run at tt with the channel bench so
       changed, vout went to 1.8 V and the held 1.09 V fell to 0.78 V
       within 1 us.
     - serious
     - sense joins vout on the amplifier's side of the switch, stated in
       doc/design.rst and preamp_channel.spice, and every bench ties it
       there.
     - channel open_switch_shift_mv (project row sense_ahead_of_switch,
       at most 2 mV)
     - 0.0005 mV worst
   * - S2
     - The plan did not say on which side of the transmission gate
       settling is read, so vout could settle while the plate had not.
     - serious
     - Settling is read on the plate against its settled value, and the
       gate is a low-VT pair (nfet_01v8_lvt 10/0.15 um, pfet_01v8_lvt
       20/0.35 um).
     - channel settling at every corner
     - 1.51 us worst (ss_hot)

The degenerated mirror of R5 and the buffer's gm_cb of 2.7 gm1 differ from
the reviewed plan. They were chosen on the runs given in doc/failures.rst
(notes 2, 4 and 12) and have not had a review of their own.

For S2, the slow PMOS of the failing case did not appear at this sizing.
A standard-VT gate of 10/0.15 um devices, run once at ss_cold, settled the
plate in 1.26 us. The low-VT gate is kept for its margin at 1.62 V.

2 Checks found sound
====================

The review found no fault in the fb pole, the power, the DAC headroom, the
cancellation of DAC mismatch in the mean of codes 31 and 32, supply-ramp
power-up, settling at a 4 MHz UGB and the closed-loop gain. The channel
bench starts from a supply ramp and settles without a stuck state at every
corner.

3 Run
=====

The results above come from one `signoff run signoff/preamp.toml` on the
schematic at the five corners of the limits file and 20 mismatch seeds at
tt, on the cells of this revision.
