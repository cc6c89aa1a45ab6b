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
`signoff run signoff/preamp.toml` (section 9), with amp_input and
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
       headroom 203 mV or more (project row tail_headroom); met at every
       crossing corner (doc/crossings.rst)
   * - R2
     - A load cascode used as the buffer reaches only 1.1 to 2.3 gm1 and
       gives a lightly damped pole pair near 50 MHz.
     - serious
     - Separate PMOS common-gate buffer with its own source and sink,
       gm_cb = 3.5 gm1 at tt (S3).
     - unity_loop, worst margin over every crossing; openloop ugb as the
       first crossing; fault miller_cc
     - 75.1 deg worst (ff_hot), one crossing at every corner; the fault
       reads 37.2 to 42.5 deg and is caught
   * - R3
     - A 48 nA unit and a sign-only search leave up to one step, and one
       seed in 20 misses 0.3 mV.
     - serious
     - Iu = 15 nA (LSB 0.18 mV), search ends with the bracketing compare.
     - trim bench over 20 seeds; tests/test_trim.py
     - trimmed offset -0.092 to +0.085 mV; tests pass
   * - R4
     - With no access to the network's top, channel_loop finds no
       crossing.
     - serious
     - sense port at the top of the network, probe between vout and sense.
     - channel_loop at every corner
     - 79.0 deg worst (ff_cold)
   * - R5
     - Mirror devices large enough for flicker put a doublet near the UGB
       and cost about 19 deg.
     - serious
     - Degenerated nfet_01v8_lvt mirror (12/2 um units over 10 kohm),
       in place of the plan's plain 16/8 um mirror.
     - unity_loop and noise at every corner
     - 64.8 deg and 3.70 uVrms worst
   * - R6
     - 1 GH alone with the input capacitance keeps the DC loop closed to
       about 320 Hz.
     - minor
     - 1 F from inn to AC ground, A0 read at 1 Hz, UGB as the first
       falling crossing.
     - openloop at every corner
     - A0 76.7 dB worst (ff_hot)
   * - R7
     - A fixed 10 pF beside the switched 10 pF halves the charge-sharing
       step.
     - minor
     - The channel bench loads vout only with the transmission gate, the
       wire estimate and the sampling capacitor.
     - channel settling at every corner
     - 1.76 us worst (ss_hot)
   * - S3
     - Read through 10 kohm, the follower hid a loop-gain peak; on a
       stiff source it crossed three times, -6.7 deg at ss_cold.
     - serious
     - gm_cb 3.5 gm1 (37 uA), M7 61 uA, MS 480/4 um.
     - unity_loop, unity_source
     - 75.1 deg worst, one crossing
   * - R8
     - The common mode follows vin, so the gain error has a 1/CMRR term.
     - minor
     - The model adds the signed common-mode term.
     - model gain_error_diff_pct
     - 0.00005% at tt (run A); the term is +52 ppm of the 929 ppm error
       at tt and -7049 and +7598 ppm at the two fs corners at 70 C
       (doc/datasheet.rst, section 4.4)
   * - R9
     - The buffer's current crosses out1, so source-sink mismatch adds to
       the offset.
     - serious
     - Source and sink of five units each, and a full-current replica
       for vbn; since R25 each group is degenerated (doc/design.rst,
       section 3.5).
     - trim bench offset_untrimmed sigma and trim_range
     - sigma 0.54 mV, 3 sigma over half-range -0.30 to 0.27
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
     - 0.068 mV worst (ff_hot)
   * - S2
     - The plan did not say on which side of the transmission gate
       settling is read, so vout could settle while the plate had not.
     - serious
     - Settling is read on the plate against its settled value, and the
       gate is a low-VT pair (nfet_01v8_lvt 10/0.15 um, pfet_01v8_lvt
       20/0.35 um).
     - channel settling at every corner
     - 1.76 us worst (ss_hot)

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
       reads 93 mV with A0 70.5 dB and a UGB of 4.61 MHz; every row held
       at the CI corners met at the nine crossing corners, except the
       falling step's gain (doc/crossings.rst)
   * - R11
     - res_high_po at widths that the kit cannot draw (2 and 1 um).
     - serious
     - Every resistor is res_high_po_2p85 with its length rescaled;
       tests/test_netlists.py fails on any other width.
     - tests/test_netlists.py; LVS of amp_input; the 20-seed trim run
     - tests pass; LVS matches (15 devices); trimmed offset within
       0.092 mV
   * - R12
     - The feedback network's mismatch spread the gain with a sigma of
       0.038 over 20 seeds.
     - minor
     - 2.85/174 um units of 20 kohm; project row gain_spread.
     - trim bench channel_gain over 20 samples, 3 sigma within 9.9 to
       10.1
     - 9.951 to 10.015 (3 sigma about the mean)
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
     - 166 mV worst at the CI corners (ff_hot) and 92 mV at the
       crossings (fs, 1.62 V, 70 C), since the degenerated buffer bias
       (R25)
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
     - 9.865 to 9.923 (1.98 V, low passives) and 9.985 to 10.071
       (1.62 V, high passives) over 20 seeds; the model's common-mode
       term is +7598 and -7049 ppm there; doc/datasheet.rst, section 4.3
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
       passives, 27 and 70 C; `make trim-drift` at tt and fs
     - the nominal fs part, trimmed at 27 C and 1.62 V, reads -0.443 mV
       at 70 C; the 20 tt seeds stay within 0.221 mV (`make trim-drift`,
       doc/records.rst section 3); doc/datasheet.rst, sections 4.3 and
       8.3, which also give the trim step's rise with temperature (+9% at
       70 C at tt)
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

4 Review of the landed specification
====================================

The landed specification, with every row met, was reviewed against its
model, its faults and its records. The following table gives each
finding with the fix made and the run that covers it now. Results come
from `signoff run signoff/preamp.toml` on this revision (amp_input and
trim_dac extracted) unless another run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 20 17

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result now
   * - R17
     - The model read A0 and the common-mode gain from the whole
       amplifier, so its closed-loop formula restated that linear
       circuit and the comparison could not fail.
     - serious
     - A0 and Acm are built from the blocks' Norton figures, each block
       run alone at the channel's operating point: amp_input's
       transconductances and conductance at out1, the buffer and sink
       at out1, trim_b, M6's transconductance, M6 with M7 and the
       network at vout. The whole amplifier's A0 is printed beside the
       model's.
     - the model bench at every CI corner (`signoff sim
       signoff/preamp.toml model --corner tt,ss_cold,ss_hot,ff_cold,ff_hot`)
     - difference 0.00005% at tt and 0.0003% or less at every CI corner;
       model and amplifier A0 within 0.001%; the first block-built model,
       with amp_input off its channel current, read 6.06% (doc/failures.rst,
       note 19)
   * - R18
     - With M7 at minimum length the output railed, and the fault was
       caught by missing figures, not by the 66 dB bar.
     - serious
     - The fault m6_min_length puts M6 at the kit's minimum length. The
       bias holds, every figure is printed, and the second stage's gain
       falls.
     - the fault in `signoff run`; the model and openloop benches on a
       patched copy
     - caught by spec:dc_gain at 60.8 dB (ff_hot), three of five corners
       below 66 dB; A0 65.6 dB at tt and 60.8 dB at ff_hot from both the
       openloop bench and the model, against 81.1 and 76.7 dB without it
   * - R19
     - The noise bench ran at code 32 only, where the noise of vbt
       cancels between the DAC's outputs.
     - minor
     - input_noise_uvrms is the worst of codes 0, 32 and 63, and each
       code's figure is printed.
     - noise at every corner
     - 3.70 uVrms worst (ff_hot, code 0); 3.02, 2.88 and 3.01 uVrms at
       codes 0, 32 and 63 at tt
   * - R20
     - Settling and gain were shown for a rising step only.
     - minor
     - The channel bench also steps the input 50 mV below ref, with its
       own sampling window and the plate precharged to vdd, and prints
       gain and settling for both signs. `make output-range` gives the
       linear output range.
     - channel at every corner; `make output-range`
     - gain 9.987 rising and 9.985 falling (20 mV step, R35) at tt;
       settling 1.75 us worst (rising, ss_hot) and 0.79 us (falling,
       ff_hot)
   * - R21
     - Every bench had iref from time zero.
     - minor
     - The channel bench brings iref up 10 us after the supply and
       measures power-up from the later of the two.
     - channel at every corner
     - power-up 9.7 to 10.6 us after iref
   * - R22
     - The pair's drain tracks ran in the same order in both rows, and
       the pair's well had no substrate ring of its own.
     - minor
     - amp_input brings dp1, dp2, dm1 and dm2 out apart, the drain tracks
       swap order between the rows, and a p+ ring surrounds the pair's
       well.
     - tests/test_drain_symmetry.py on the extracted netlist; DRC and
       LVS in `signoff run signoff/core.toml`
     - every coupling of dp1 matches dp2's counterpart within 5% or
       0.1 fF (tail 50.224 against 50.223 fF); the static channel's
       figures at tt moved by 0.1% or less with the redrawn cell
   * - R23
     - No record gave the drift of trimmed parts.
     - minor
     - `make trim-drift` trims the 20 seeds at tt, 27 C and 1.8 V and
       reads them with the code held at 0 and 70 C and 1.62 and 1.98 V,
       then the nominal part at fs with high passives.
     - `make trim-drift`, doc/records.rst section 3
     - no part of the 20 beyond 0.3 mV (worst -0.221 mV at 70 C); the
       nominal fs part reads -0.443 mV at 70 C, a listed failure that
       sets the chopped variant's drift budget
   * - R25
     - The groups outside the pair and mirror gave 1.59 uVrms at tt,
       most of it flicker noise of the buffer's source and sink and their
       bias replicas.
     - serious
     - The buffer's source, sink and their replicas are degenerated with
       res_high_po_2p85 units and resized, and the iref mirror is longer
       (doc/failures.rst, notes 21 and 22). The noise bench prints the
       split, and the project row noise_outside_input holds the part
       outside amp_input at 1.2 uVrms.
     - noise at every corner; the review of section 5
     - 0.64 uVrms at tt and 0.79 uVrms worst (ff_hot) outside amp_input,
       2.81 uVrms from amp_input at tt; 0.90 uVrms at fs, 1.62 V, 70 C,
       high passives

5 Review of the degenerated buffer bias
=======================================

The degeneration of the buffer's source and sink and of their replicas
(R25) changes the topology of amp_output and bias_mirror, so it was
reviewed before it landed. One reviewer with the specification, the plan
and the change tried to break it at the worst corner for each case, on
the schematic cells with amp_input and trim_dac extracted: headroom,
phase margin at 10 and 30 pF, node x with the plate at 0 V and vdd, the
source against sink match over 20 seeds, drift from 27 to 70 C, power-up
with a late iref, the noise split at every code end, the trim step and
the supply rejection at 50 Hz, over the CI corners and the crossing
corners. It found no serious fault. The following table gives its
findings.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 20 17

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result now
   * - B1
     - The row on the noise outside amp_input is read at code 32. At
       codes 0 and 63 the noise of vbt no longer cancels, and the same
       figure reads 1.25 and 1.23 uVrms at ff_hot (1.32 uVrms at fs,
       1.62 V, 70 C), of which MN8 gives 0.86 uVrms.
     - minor
     - None in the circuit now. The row stands for the floor of a
       trimmed part, which sits near midscale (codes 24 to 38 over the 20
       seeds), and at codes 16 and 47 the figure is about 0.92 uVrms at
       ff_hot. A larger MN8 (3.6/16 um, its width retuned for 15 nA a
       unit) takes code 0 at ff_hot to 1.03 uVrms and is left to the
       chopped variant's noise budget. The locked noise row already takes
       the worst code.
     - noise at every corner; doc/design.rst section 3.5
     - 0.79 uVrms worst at code 32 (ff_hot); the code ends are stated in
       doc/design.rst
   * - B2
     - The 0.2 V across RN raises vbn, so the replica buffer MP7 leaves
       saturation at every 70 C corner (60 mV short at ss_hot and ff_hot,
       110 mV at fs, 1.62 V), and MS runs 0.047% above MP6 at fs, 70 C,
       about 0.07 mV at the input.
     - minor
     - None in the circuit. The term is smaller than before the change
       (0.135%) and is counted in the buffer's drift budget.
     - the drift record at tt and fs (`make trim-drift`)
     - stated in doc/design.rst section 3.5
   * - B3
     - MK sees 0.44 V of VDS against 0.66 V on MN6, so the sink copies its
       replica 0.12 to 0.13% low at every corner, 0.18 mV at the input at
       tt. It moves by +0.050 mV from 27 to 70 C at tt and +0.076 mV at
       fs, 1.62 V, high passives (+0.059 and +0.194 mV before the
       change), each at or above the 0.05 mV drift target of R24.
     - minor
     - None in the static channel, whose trim removes the term at 27 C.
       For the chopped variant the vbn diode's drain can be held at
       out1's level (a level device whose drain sits at VGS6).
     - the drift record at tt and fs
     - R24 stays open for the chopped variant; `make trim-drift` reads
       every tt seed within 0.221 mV and the nominal fs part at
       -0.443 mV at 70 C (doc/records.rst, section 3)
   * - B4
     - doc/design.rst quoted noise and DAC figures from before the longer
       iref mirror.
     - minor
     - Sections 3.5, 3.6 and 4 were brought to this revision's runs.
     - `make op-point`; the noise bench
     - fixed

The reviewer found sound, with these figures from its runs: MS keeps at
least 290 mV of VSD above saturation (sf, 1.62 V, 0 C) and MK at least
262 mV (sf, 1.98 V, 70 C) over 14 corners; gm R of the source is 3.95,
as computed by hand; gm_cb is 2.10 to 2.74 times gm1; the unity-gain
margin at 10 pF is 64.75 deg at worst over the CI corners (ff_hot, one
crossing) and 64.35 deg over the crossing corners (fs, 1.98 V, 70 C), and
the gain-of-10 margin 78.95 deg or more; the lowest x with the plate at
0 V is 92.5 mV, and x peaks at 1.28 V with the plate at vdd; the source
against sink sigma over 20 seeds is 0.112% (0.146% before), against the
0.3% budget; power-up takes 9.54 to 10.62 us after iref; the supply
rejection at 50 Hz rises by 3 to 7 dB at every corner run (84.3 dB at
tt, 72.3 dB at fs, 1.62 V, 70 C), because the replica cancels the supply
path through RS and RP; power is 0.317 mW at tt. With 30 pF, outside
the specification, the unity-gain margin is 55.6 deg at worst against
58.6 deg before. The reviewer did not run the full sign-off, the faults,
mismatch at other corners or anything of the chopped variant.

6 Review of the block-built model
=================================

The landing that built the model from its blocks and degenerated the
buffer's bias was reviewed by reading and by short simulations at the CI
corners and the crossings. The following table gives each finding with
the fix made and the run that covers it now. Results come from the runs
named in section 9, on this revision, with amp_input and trim_dac
extracted and the other cells schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 20 17

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result now
   * - R33
     - The model's offset before trim gave the pair no nominal term.
       MP1's replica had its drain at out1 while MP2 sits at load_a,
       7 to 29 mV away, so the model's mean missed the nominal channel's
       untrimmed offset by 0.03 mV at tt, 0.22 mV at ff_hot (with the
       wrong sign) and 0.44 mV at fs, 1.62 V, 70 C.
     - serious
     - A second MP1 replica with its drain at load_a gives the pair's
       mean. The model bench reads the nominal channel's untrimmed
       offset at codes 31 and 32 as the trim bench does, and the
       project row model_offset holds the model's mean within 0.02 mV
       of it at every CI corner (doc/failures.rst, note 26).
     - model_offset in `signoff run signoff/preamp.toml`; the model at
       fs, 1.62 V, 70 C in `make crossings`
     - model_offset reads +0.0005 mV at tt and -0.0014 to +0.0025 mV over
       the CI corners, and -0.0078 to +0.0059 mV at the nine crossings
       (+0.0059 mV at fs, 1.62 V, 70 C, against 0.44 mV before); the
       model's untrimmed sigma, 0.669 mV, stands beside the 200 seeds'
       0.638 mV in doc/records.rst section 2
   * - R34
     - The buffer's source and sink copy replicas in bias_mirror
       through degeneration with gm R near 4, so a gradient between two
       cells becomes an out1 current that no mismatch run sees.
     - serious (layout)
     - MP6, MP7, MN6/MN7 and their degeneration moved into amp_output,
       where vbn is internal, so that each replica can be drawn
       interleaved with its copy. The change was reviewed before it
       landed (section 7).
     - the figures before and after at tt; the review of section 7; the
       core row on the buffer's source less sink current comes with the
       drawn amp_output
     - every figure at tt unchanged within 0.03% (settling 1.5619 to
       1.5615 us, from the vbn wire load that went); with amp_output
       drawn, the core row buffer_balance reads a sigma of 0.124% over 20
       seeds at tt on the extracted cell, against 0.3%
   * - R35
     - closed_loop_gain read the 50 mV falling step, which takes vout to
       0.1 V, below the linear output range, so the row read the output
       stage's compression.
     - minor
     - The falling gain is read from a 20 mV step, which keeps vout at
       0.39 V or more, 48 mV inside the linear range at every CI corner
       and crossing. The 50 mV step stays for settling, and its gain is
       printed as closed_loop_gain_large (doc/failures.rst, note 25).
     - channel at every CI corner and at the crossings
     - 9.987 rising and 9.985 falling at tt; the falling gain is 9.962 or
       more over the CI corners and matches the DC sweep within 0.0001
       at all 14 corners; it reads 9.855 at fs, 1.98 V, 70 C, where the
       gain at ref itself is 9.886 (doc/crossings.rst); the 50 mV step's
       gain is 9.963 at tt
   * - R36
     - The linear output range was given from the CI corners only.
     - minor
     - `make output-range` also sweeps the nine crossings, and the
       datasheet gives the narrowest range with its corners.
     - `make output-range`; doc/crossings.rst section 2.2
     - 0.357 V at the low end (fs, 1.98 V, 70 C, low passives) and
       1.433 V at the high end (fs, 1.62 V, 70 C, high passives)
   * - R37
     - CMRR is met at tt with the 5 uA bench current but falls to 71 to
       72 dB with 4 or 6 uA, and to 42 to 58 dB at the fs crossings.
     - minor
     - The model splits amp_input's common-mode transconductance into
       the pair's rest imbalance on the tail's conductance, the out1 to
       load_a asymmetry and the remainder, and prints out1 less load_a,
       the tail's conductance and the buffer's nominal current. The
       bench current is a run parameter (`make cmrr-bias`), and the
       datasheet gives CMRR over its tolerance and at the crossings.
     - `make cmrr-bias`; the model in `signoff run` and `make
       crossings`; datasheet section 4.3
     - CMRR 85.7 dB at 5 uA, 71.9 dB at 4 uA and 71.0 dB at 6 uA at tt,
       where out1 less load_a moves from 35.5 to -21.3 mV and the
       asymmetry term from -37.5 to +49.0 nS; 42.4 dB at worst at the
       crossings (fs, 1.98 V, 70 C), again from the asymmetry term
       (doc/datasheet.rst section 4.3)
   * - R38
     - The model's gain row stays near zero even with the M6 fault,
       because the stage decomposition is exact at DC, so it cannot
       catch a wrong equation.
     - minor
     - The offset row of R33 gives the model a prediction that can
       fail. The chopped variant's noise model will give a second.
     - model_offset in `signoff run`
     - met at every CI corner within 0.0025 mV; the previous model's mean
       (-0.154 mV at tt against the channel's -0.122 mV) would have
       missed the row by 0.033 mV at tt

R39 concerns the chopped noise model and is taken up in section 8. R40,
the resistors' missing flicker noise, is left to the datasheet's noise
section, which is written with the chopped mode.

7 Review of the moved replicas
==============================

Moving the buffer's bias replicas (R34) changes the ports of two cells,
so the change was reviewed before it landed. One reviewer with the
specification, the plan and the change tried to break it in simulation
against the previous revision at the five CI corners and the nine
crossings, the PDK's fs and sf sets included, on the schematic cells with
amp_input and trim_dac extracted. It found no fault in the circuit. The
following table gives its two findings.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 20 17

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result now
   * - M1
     - The device order of the netlist sets the order of the fixed
       seeds' mismatch draws, so the same 20 seeds now draw other parts:
       the untrimmed sigma reads 0.543 mV against 0.727 mV before, while
       the buffer's source less sink sigma over 100 seeds is 0.114%
       against 0.109%. Every mismatch figure in the documents was stale.
     - minor
     - The trim bench over 20 seeds, `make mismatch-200`, `make
       trim-drift` and `make plots` were run again on this revision, and
       the documents say that the figures moved with the draw.
     - the trim rows of `signoff run`; doc/records.rst; the datasheet
     - 20 seeds trimmed within -0.092 to +0.085 mV; 200 seeds within
       -0.102 to +0.103 mV, untrimmed sigma 0.634 mV (0.632 before); 20
       seeds within 0.157 mV from 0 to 70 C
   * - M2
     - No bench prints the buffer's source less sink current, which R34
       names as its covering row. A scratch deck gives a sigma of 0.150%
       over seeds 1 to 20, a mean of +0.127% and a range of -0.164 to
       +0.456%, inside the 0.3% sigma budget, but nothing guards it.
     - minor
     - The row comes with the drawn amp_output, where it guards the
       interleaved layout: a core row on amp_output alone over 20
       samples, beside its DRC and LVS. It is not added on the schematic
       ahead of the layout it guards.
     - the core configuration once amp_output is drawn
     - buffer_balance in signoff/core.toml on the extracted amp_output:
       sigma 0.124% over 20 seeds at tt, nominal +0.138%

The reviewer found sound, from its runs: the operating point is
identical to every printed digit at all 14 corners, vbn 0.8993 V and
the supply current 175.94 uA at tt; openloop, unity_loop, channel_loop,
noise and power differ by 2.3e-5 at most (DC gain 69.47 dB or more,
UGB 4.61 MHz or more, unity-gain margin 64.35 deg or more, gain-of-10
margin 78.65 deg or more); the model bench is unchanged at 14 corners
apart from a residual below 0.1 pA; settling and power-up with the late
iref move by 0.4 ns and 2 ns at most; the lowest x with the plate at
0 V is 92.5 mV both ways (fs, 1.62 V, 70 C). Over 14 corners MS keeps
316.5 mV above saturation, MP6 313.8 mV, MB 74.9 mV, MK 262.4 mV and MN6
504.4 mV; ML and MN7, the lower halves of their stacks, sit 74 to
100 mV in triode, copy and replica alike. The source less sink is
+0.121 to +0.169% nominal, MS over MP6 +0.001 to +0.047% and MK over MN6
-0.120 to -0.133%. Both circuit faults still apply and fail (miller_cc
28.4 to 35.6 deg, m6_min_length 60.8 dB at ff_hot). MP7 is further out
of saturation than doc/design.rst said (114 mV short at fs, 1.98 V,
70 C, low passives), which was corrected there. By reading, MS with MP6
and MK/ML with MN6/MN7 can each be interleaved in one row with their
degeneration units placed ABBA; MB and MP7 have their wells on x and xr
and would need a well break a unit, which the plan does not ask for.
The 20 fF that went with the vbn wire load is small against the tens of
pF of gate area on vbn. The reviewer did not run `signoff run`, the core
configuration, the 200-seed or drift records, supply ramps other than
the channel bench's, an iref ahead of the supply, or any extraction of
amp_output, which is not drawn, so layout coupling onto vbn is not
simulated.

8 The chopped channel
=====================

The plan's chopped variant was reviewed before design work (rows R24 to
R32 and R39). The following table gives each of those findings with the
run that covers it in the chopped channel as built. Results come from
`signoff run signoff/chopped.toml` at the five CI corners and 20 seeds
at tt, with the chopper and driver on their schematics and the five
static cells extracted, except where another run is named.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 20 17

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result now
   * - R24
     - Chopping modulates only the pair's and the mirror's offset. The
       systematic offset and the buffer's source-to-sink ratio sit after
       the demodulators, so a 27 C trim drifts with them.
     - serious
     - The trim runs in each mode and acts on the unchopped terms. The
       chopped mode's drift after a 27 C trim is to be recorded by `make
       trim-drift` in both modes.
     - chopped_trim; the two-mode drift record
     - 20 seeds trimmed within -0.092 to +0.099 mV in chopped mode; the
       chopped drift record has not been run yet, and the static one
       stands (-0.443 mV at fs, 1.62 V, 70 C, nominal part)
   * - R26
     - The input chopper's switched gate capacitance and charge
       injection through a large upstream bias resistor shift the offset
       and add noise.
     - serious
     - Chopping at 4 kHz. The chopped benches drive vin through the
       coupling network (benches/coupling_network.inc), the chopped
       transient reads the mean input current, the input resistance and
       the offset and corner shift they make, and the noise model carries
       the input-current term. The largest bias resistance is set to
       2.2 Mohm (doc/failures.rst, notes 34 to 37).
     - network_offset; chopped_noise
     - input current 1.0 to 17.7 pA at code 32, -1.0 to -17.7 uV across
       1 Mohm; input resistance 6.8 to 9.8 Gohm, corner shift below
       0.1 mHz; input-current noise 0.011 to 0.013 uVrms
   * - R27
     - A PMOS or small NMOS switch drops too much of the pair's headroom
       at fs, 1.62 V, 70 C.
     - serious
     - nfet_01v8_lvt switches of 6/0.15 um with half-size dummies; the
       pair's headroom is read at dp1 and dp2 in each held phase.
     - chopper_on_resistance; chopped_pair_headroom
     - at most 794 ohm (ss_hot) at the CI corners and 803 ohm at fs,
       1.62 V, 70 C (`signoff sim checks/chopped_checks.toml
       chopper_on`); headroom 212 mV or more in both phases
   * - R28
     - One break-before-make driver for all three choppers leaves the
       pair's drains floating for the dead time.
     - minor
     - Break-before-make phases at the gates, overlapping phases at the
       drains, both from chop_driver. The fault drain_phases_bbm gives
       the drains break-before-make phases and must fail the overlap row.
     - chop_dead_time; chop_overlap; the fault
     - dead time 2.46 ns or more, overlap 1.99 ns or more; the fault
       reads an overlap of -3.1 to -6.1 ns
   * - R29
     - A sample one clock before each edge leaves less time than the
       channel needs after the SAR's switch closes.
     - minor
     - sample rises 93.75 us after each chopper edge and falls one clock
       ahead of the next (finding C1 below).
     - chop_clock testbench; cosim rows; chopped_settling_phase1 and 2
     - 0 failures in 9201 checks; vout within 1 mV 1.09 us after an edge
       at worst (ss_hot)
   * - R30
     - A code chosen in one mode is wrong in the other, and a stopped
       clock leaves the chopper in one phase.
     - minor
     - A code per mode; chop_en low holds phase 1 in the driver, and the
       logic takes chop_en at half-period boundaries.
     - chop_hold; mode_off_settling; mode_on_settling; chopped_trim
     - phase 1 held at every corner; vout settled 1.02 us after chop_en
       falls, and 58.4 us (nominal) or 183.5 us (5 seeds) after it rises; chopped codes 29 to 33 against
       static codes 25 to 35 over 20 seeds
   * - R31
     - The ripple is larger than a trim step, so a decision on one sample
       is wrong.
     - minor
     - Every trim reading in chopped mode is the mean of the two held
       phases.
     - chopped_offset_trimmed
     - every seed within -0.092 to +0.099 mV
   * - R32
     - A seeded-noise transient down to 0.5 Hz takes hours a corner.
     - minor
     - The chopped noise comes from the model in CI; a transient with
       seeded sources checks it at one corner as a make target.
     - chopped_noise; make chopped-noise
     - the model gives 0.59 to 0.84 uVrms; the seeded transient has not
       been built yet
   * - R39
     - The static split counts the tail and the mirror's degeneration
       with amp_input, although chopping removes neither's white noise,
       and it includes the bench's own sources.
     - minor
     - The chopped noise model moves only the flicker part of the pair
       and mirror devices, keeps every white part and the tail whole, and
       prints the bench's sources apart.
     - chopped_noise
     - tail and degeneration 0.087 to 0.120 uVrms kept whole; bench
       sources 0.17 to 0.19 uVrms printed apart

The chopped channel changes the architecture, so it was reviewed before
it landed. One reviewer with the specification, the plan and the change
tried to break it in simulation at the five CI corners, at fs and sf with
1.62 V, 70 C and high passives, at fs with 1.98 V, 70 C and low passives
and with 10 mismatch seeds at tt, on the chopper and driver schematics
with the static cells extracted. The following table gives its findings
and what became of them.

.. list-table::
   :header-rows: 1
   :widths: 5 25 8 25 20 17

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Result now
   * - C1
     - sample fell on the clock edge that moves chop, and vout dips 4 to
       5 mV within 2 ns and 13 to 17 mV within 5 ns of a chopper edge
       (tt, fs and sf at 1.62 V and 70 C). A SAR switch opening a few ns
       after sample falls takes 0.15 to 0.55 mV of input error into its
       average. The window means did not show it.
     - serious
     - sample falls one clock (0.98 us) ahead of each chopper edge
       (doc/failures.rst, note 38). The transient reads vout 5 ns after
       sample falls against its window's level.
     - chopped_sample_end; chop_clock testbench; cosim rows
     - 0.024 mV at every CI corner and at fs, 1.62 V, 70 C, which is the
       coupling network's droop across the window
   * - C2
     - At fs, 1.62 V, 70 C with high passives the input current at code
       32 is 31.9 pA and the offset across 2.2 Mohm -70 uV. Over 10 seeds
       at tt the current spans -1.7 to 10.8 pA.
     - serious
     - The largest bias resistance is 1 Mohm (doc/failures.rst, note 37).
     - network_offset; `signoff sim checks/chopped_checks.toml
       chopped_channel --corner fs_1v62_hot_high`
     - -1.0 to -17.7 uV at the CI corners, -31.9 uV at fs, 1.62 V,
       70 C, -4.8 to -10.6 uV over 5 seeds at tt
   * - C3
     - The driver takes chop_en from the pin, so chop_en falling inside
       a phase-2 sample window ends that half at once. That window reads
       the phase-1 level, and its pair is off by -0.79 mV at the input
       (tt, seed 7).
     - minor
     - None in the circuit. The pin holds phase 1 even with the clock
       stopped, which a registered enable would not. The SAR discards
       the samples from a change of chop_en until two periods after it
       (doc/design.rst section 7.2).
     - mode_off_settling; mode_on_settling
     - vout settles within 1.2 us of chop_en falling
   * - C4
     - On a nominal part both phases sit at one level, so every
       transient row passed with the driver's chop input tied low.
     - minor
     - Rows on mismatch draws: the ripple's sigma and the mode change.
     - chopped_ripple; mode_on_settling_mismatch
     - ripple sigma 8.8 mV over 5 seeds (15.8, -9.0, 2.7, 4.2 and
       5.3 mV); the mode change reads 183.3 to 183.5 us on them
   * - C5
     - The pair's headroom at its own drains is 84.6 mV nominal at fs,
       1.62 V, 70 C with high passives against 93.5 mV in the static
       channel, and two of 20 seeds fall to 78.4 to 79.9 mV in one phase
       or the other.
     - minor
     - Not fixed. The headroom row holds nominal parts at the CI corners,
       as the static row does. A drain switch of 8/0.15 um would recover
       about 2 mV and is left to the chopper's layout.
     - chopped_pair_headroom
     - 212 mV or more at the CI corners; the fs case stands as found
   * - C6
     - No record of the chopped mode's drift. At fs, 1.62 V with high
       passives, the nominal part trimmed at 27 C (code 29, +0.08 mV)
       reads -0.32 mV at 70 C.
     - minor
     - `make trim-drift` gains the chopped mode, and its worst offset
       becomes the datasheet's drift figure.
     - the two-mode drift record
     - not run yet
   * - C7
     - The chopped noise row rests on the model alone.
     - minor
     - `make chopped-noise` runs the chopped channel with seeded noise
       sources at one corner and compares its spectrum with the model.
     - the seeded-noise record
     - not built yet

The reviewer found sound, from its runs: the gain in the two held phases
agrees (69.27 dB both at fs, 1.62 V, 70 C), and the window levels give
9.987 and 9.985 at tt; the mean of the two held phases equals the
transient's phase average within 5 uV at the input; the pair's headroom
is 84.6 to 547.5 mV, the unity-gain margin 64.2 to 79.8 deg and the
gain-of-10 margin 103.1 to 118.5 deg over twelve corners and phases; the
switches read at most 803 ohm; the driver's dead time is 2.46 to
5.05 ns and its overlap 1.99 to 4.13 ns over nine corners, and out1 and
load_a never float; vout settles within 1.22 us of every edge; the
channel powers up with chopping on; the chopped gain at fs, 1.98 V, 70 C
is 9.846 falling, beside the static channel's listed 9.855; the
8/(pi^2 n^2) weights, the 4kT/R_eq input-current term and the grouping
of the noise model are right, and the model gives 0.59 to 1.05 uVrms at
ss_cold and three crossings; with the lead capacitor the chopped channel
settles into the SAR's 10 pF within 2.15 us; the static channel's decks
and levels are unchanged; both planted faults are caught. It did not run
the chopped trim away from tt, mismatch transients away from tt, the
other crossings' transients, a SAR switch on the chopped transients, a
stopped clock, or chop_en toggled in reset, and the chopper, driver and
lead capacitor are not drawn.

9 Checks found sound
====================

The review found no fault in the fb pole, the power, the DAC headroom, the
cancellation of DAC mismatch in the mean of codes 31 and 32, supply-ramp
power-up, settling at a 4 MHz UGB and the closed-loop gain. The channel
bench starts from a supply ramp and settles without a stuck state at every
corner.

10 Run
======

The results of sections 1 to 3 come from one `signoff run
signoff/preamp.toml` at the five corners of the limits file and 20
mismatch seeds at tt, with amp_input and trim_dac extracted from their
layouts, and one `make crossings` run, both on the cells of the revision
they name. The R16 comparison built the five netlists from the sheets of
the previous revision and of this one, compared them as files and as
sorted lines, and ran netgen on each pair; `signoff run
signoff/core.toml` then ran DRC and LVS on the drawn cells against the
new sheets. The results of sections 4 and 5 come from the runs that
their tables name, on this revision. The results of section 6 come from
the benches of `signoff run signoff/preamp.toml` at the five CI corners
(and 20 seeds at tt), `make crossings`, `make output-range` and `make
cmrr-bias`, all on this revision, and those of section 7 from the
reviewer's own runs on the change before it landed.

The results of section 8 come from `signoff run signoff/chopped.toml` on
this revision and the runs that its rows name, with the chopper and
driver on their schematics and the five static cells extracted. The
review's failing cases come from the reviewer's own runs on the change
before its fixes, and the results now from the runs named in the table.
