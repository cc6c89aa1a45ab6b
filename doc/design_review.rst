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
run that covers it, with that run's result now. Results come from
`signoff run signoff/preamp.toml` (section 4), with amp_input and
trim_dac extracted and the other cells schematic, except where another
run is named.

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
     - pfet_01v8_lvt pair, 200/4 um, both devices in one n-well on the
       common source.
     - `make pair-op` before sizing; openloop tail_headroom_mv, dc_gain
       and ugb at every corner; the crossing run at ff, 1.62 V, 70 C
     - tail keeps 0.302 V of VSD at ss, 1.62 V, 0 C (gate at 0.65 V);
       headroom 204 mV or more (project row tail_headroom); met at every
       crossing corner (doc/crossings.rst)
   * - R2
     - A load cascode used as the buffer reaches only 1.1 to 2.3 gm1 and
       gives a lightly damped pole pair near 50 MHz.
     - serious
     - Separate PMOS common-gate buffer with its own source and sink,
       gm_cb = 2.3 gm1 at tt.
     - unity_loop, worst margin over every crossing; openloop ugb as the
       first crossing; fault miller_cc
     - 64.8 deg worst (ff_cold), one crossing at every corner; the fault
       reads 28.9 to 36.2 deg and is caught
   * - R3
     - A 48 nA unit and a sign-only search leave up to one step, and one
       seed in 20 misses 0.3 mV.
     - serious
     - Iu = 15 nA (LSB 0.18 mV), search ends with the bracketing compare.
     - trim bench over 20 seeds; tests/test_trim.py
     - trimmed offset -0.064 to +0.077 mV; tests pass
   * - R4
     - With no access to the network's top, channel_loop finds no
       crossing.
     - serious
     - sense port at the top of the network, probe between vout and sense.
     - channel_loop at every corner
     - 78.2 deg worst (ss_cold)
   * - R5
     - Mirror devices large enough for flicker put a doublet near the UGB
       and cost about 19 deg.
     - serious
     - Degenerated nfet_01v8_lvt mirror (12/2 um units over 10 kohm),
       in place of the plan's plain 16/8 um mirror.
     - unity_loop and noise at every corner
     - 64.8 deg and 3.87 uVrms worst
   * - R6
     - 1 GH alone with the input capacitance keeps the DC loop closed to
       about 320 Hz.
     - minor
     - 1 F from inn to AC ground, A0 read at 1 Hz, UGB as the first
       falling crossing.
     - openloop at every corner
     - A0 76.2 dB worst (ff_hot)
   * - R7
     - A fixed 10 pF beside the switched 10 pF halves the charge-sharing
       step.
     - minor
     - The channel bench loads vout only with the transmission gate, the
       wire estimate and the sampling capacitor.
     - channel settling at every corner
     - 1.53 us worst (ss_hot)
   * - R8
     - The common mode follows vin, so the gain error has a 1/CMRR term.
     - minor
     - The model adds the signed common-mode term.
     - model gain_error_diff_pct
     - 0.0003% at tt (run A); the term is +57 ppm of the 1031 ppm error
       at tt and -6671 and +7609 ppm at the two fs corners at 70 C
       (doc/datasheet.rst, section 4.4)
   * - R9
     - The buffer's current crosses out1, so source-sink mismatch adds to
       the offset.
     - serious
     - Source 80/16 um and sink 2 x 16/20 um units, five of each, and a
       full-current replica for vbn.
     - trim bench offset_untrimmed sigma and trim_range
     - sigma 0.58 mV, 3 sigma over half-range -0.33 to 0.29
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
     - 1.53 us worst (ss_hot)

For S2, the slow PMOS of the failing case did not appear at this sizing.
A standard-VT gate of 10/0.15 um devices, run once at ss_cold, settled the
plate in 1.26 us. The low-VT gate is kept for its margin at 1.62 V.

2 Review of the landed channel
==============================

The landed channel was reviewed with short simulations at corners outside
CI, a trial as a new user would make it, and a read of the documents
against the runs. The following table gives those findings with the runs
that cover them now.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 20 17

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result now
   * - R10
     - At fs, 1.62 V, 70 C, high passives, the pair kept 34 mV above
       saturation, and A0 fell to 60.9 dB, the UGB to 3.81 MHz and the
       CMRR to 27 dB. No project row saw it.
     - serious
     - 25 uA tail, 10 kohm of degeneration with 12/2 um mirror units,
       eight 7/1 um M6 units, so load_a and out1 sit lower; the project
       row pair_headroom (80 mV) at every CI corner; the fs and sf sets in
       the crossing runs (doc/failures.rst, notes 14 and 15).
     - openloop pair_headroom_mv at every corner; `make crossings`
     - 215 mV worst at the CI corners (ff_hot); at fs, 1.62 V, 70 C it
       reads 94 mV with A0 70.2 dB and a UGB of 4.45 MHz; every binding
       row met at the nine crossing corners
   * - R11
     - res_high_po at widths that the kit cannot draw (2 and 1 um).
     - serious
     - Every resistor is res_high_po_2p85 with its length rescaled;
       tests/test_netlists.py fails on any other width.
     - tests/test_netlists.py; LVS of amp_input; the 20-seed trim run
     - tests pass; LVS matches (15 devices); trimmed offset within
       0.077 mV
   * - R12
     - The feedback network's mismatch spread the gain with a sigma of
       0.038 over 20 seeds.
     - minor
     - 2.85/174 um units of 20 kohm; project row gain_spread.
     - trim bench channel_gain over 20 samples, 3 sigma within 9.9 to
       10.1
     - 9.958 to 10.018 (3 sigma about the mean)
   * - R13
     - A plate at 0 V pulled x to -0.42 V at ff_hot, forward-biasing the
       buffer's n-well.
     - minor
     - The channel bench samples a plate at 0 V and prints the lowest x;
       project row buffer_well (at least -300 mV). No circuit change. The
       bench so changed, run on the previous revision at ff_hot, read
       -23 mV (vout fell to about 0.1 V), so the -0.42 V of the case was
       not reproduced with this bench's switch and drive.
     - channel x_min_mv at every corner and crossing
     - -27 mV worst at the CI corners (ff_hot), -41 mV at the crossings
       (fs, 1.98 V, 70 C)
   * - R14
     - doc/design.rst quoted figures that no run printed.
     - minor
     - Every figure in doc/ names its run; the noise shares by block and
       the sizing experiments were removed, and the operating-point table
       was taken again from `make op-point`.
     - reading doc/ against the runs
     - doc/design.rst, doc/crossings.rst and doc/failures.rst name their
       runs
   * - R15
     - No way to run one bench, and `make test` printed no figures.
     - minor
     - `make sim BENCH=... CORNER=...`; `make test` ends with signoff's
       results tables and signoff/pending; the README says which cells
       are extracted.
     - the README's commands on a clean clone
     - `make sim BENCH=openloop CORNER=ss_cold` and `make test` run as
       described
   * - R16
     - The five leaf cells were typed out from one Python file as grids of
       devices with net labels and no wires, so neither the topology nor
       an edit in xschem survived.
     - minor
     - bias_mirror, amp_input and amp_output are wired xschem sheets,
       saved by xschem, with a title block and each size's reason beside
       its device. trim_dac and feedback_network are wired sheets typed
       out by cells/trim_dac.py and cells/feedback_network.py, which
       share cells/sheet.py, and say so on the sheet.
     - the built netlists before and after the change; LVS of the drawn
       amp_input; `make check-schematics` for the two typed-out cells
     - the netlists of amp_input, trim_dac and feedback_network are
       byte-identical, those of bias_mirror and amp_output hold the same
       lines in another order, and netgen reports that each pair of
       netlists matches uniquely; LVS matches (`signoff run
       signoff/core.toml`); both faults now patch cells/amp_output.sch

3 Review of the degenerated mirror
==================================

The degenerated low-VT mirror replaced the plan's plain 16/8 um mirror
(R5 and doc/failures.rst, note 4). That change was reviewed after it had
landed, on the sizes of this revision: one reviewer with the
specification, the plan and the change tried to break it in simulation
at the five CI corners, the nine crossing corners and seven more (fs and
sf at 1.62 V and 0 C with high passives, ff at 1.62 V and 0 C with low
passives, ff and fs at 1.98 V and 70 C with high passives, fs at 1.62 V
and 70 C and at 1.62 V and 0 C with low passives). The drawn amp_input
was not yet extracted for those runs. No locked row failed. The following
table gives the findings.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 25 17 15

   * - Id
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
     - Result now
   * - D1
     - At fs and 70 C the pair keeps 0.22 to 0.24 V of VSD and the CMRR
       falls to 41 to 43 dB. Its sign follows the resistor corner, so the
       closed-loop gain over 20 seeds is 9.882 to 9.915 at 1.98 V with
       low passives and 10.05 (3 sigma 10.108) with high passives.
     - minor
     - None in the circuit. The specification holds the closed-loop gain
       at typical, where it is 9.986. The common-mode term is part of the
       model's gain error (R8), and the datasheet must give the gain at
       fs and 70 C.
     - trim bench with 20 seeds at fs, 70 C; the model bench at the same
       corners; `make crossings`
     - 9.872 to 9.920 (1.98 V, low passives) and 9.999 to 10.061
       (1.62 V, high passives) over 20 seeds; the model's common-mode
       term is +7609 and -6671 ppm there; doc/datasheet.rst, section 4.3
   * - D2
     - At fs with high passives the offset at code 32 moves by 0.50 mV
       (1.62 V) and 0.59 mV (1.98 V) from 27 to 70 C, so a part trimmed
       at 27 C misses 0.3 mV at 70 C. The same move at tt is 0.086 mV.
     - minor
     - None in the circuit. The specification sets the trimmed offset at
       typical. The datasheet must give the drift and advise a trim at
       the operating temperature.
     - an offset probe at 0, 27 and 70 C at the fs, sf, tt and ss_hot
       corners; the transfer sweep of plots/plots.toml at fs, high
       passives, 27 and 70 C
     - 0.50 mV (1.62 V) and 0.59 mV (1.98 V) at code 32, 0.086 mV at
       tt; doc/datasheet.rst, sections 4.3 and 8.3, which also give the
       trim step's rise with temperature (+10% at 70 C at tt)
   * - D3
     - doc/design.rst, the R5 row and the README still described the
       earlier 8/2 um mirror over 15.2 kohm and its figures, and the
       mirror's reason text in the schematic gave gm R near 1.5.
     - minor
     - The documents and the reason (gm R near 2) were brought to this
       revision's runs.
     - reading the documents against the runs
     - fixed

The reviewer found sound, with these figures from its runs: the pair
margin (89.7 mV at worst, fs, 1.98 V, 70 C, high passives) and the DAC
units' VSD (at least 0.451 V, every unit in saturation); the matching
budget (0.746 mV root sum by hand against 0.796 mV simulated, the
degeneration resistors adding 0.109 mV); the doublet (load_a's pole at
33.5 to 53.4 MHz, 6.4 times the UGB or more); the unity-gain margin
(66.4 deg worst, one crossing everywhere, 60.8 deg with 30 pF); the noise
(4.05 uVrms worst, 9.78 uVrms at tt with the degeneration shorted); the
power (0.316 mW at tt); power-up and settling at 20 corners (1.62 us
worst); and node x with the plate at 0 V (-50 mV worst). It did not run
a full sign-off, the faults, the model row or a plate at vdd.

4 Checks found sound
====================

The review found no fault in the fb pole, the power, the DAC headroom, the
cancellation of DAC mismatch in the mean of codes 31 and 32, supply-ramp
power-up, settling at a 4 MHz UGB and the closed-loop gain. The channel
bench starts from a supply ramp and settles without a stuck state at every
corner.

5 Run
=====

The results above come from one `signoff run signoff/preamp.toml` at the
five corners of the limits file and 20 mismatch seeds at tt, with
amp_input and trim_dac extracted from their layouts, and one `make
crossings` run, both on the cells of this revision. The R16 comparison
built the five netlists from the sheets of the previous revision and of
this one, compared them as files and as sorted lines, and ran netgen on
each pair; `signoff run signoff/core.toml` then ran DRC and LVS on the
drawn cells against the new sheets.
