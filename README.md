<!-- ---------------------------------------------------------------------
     README.md  autumn-preamp channel overview
     --------------------------------------------------------------------- -->

# autumn-preamp

autumn-preamp is a trimmed biopotential preamplifier channel for a wearable
ECG patch, on SKY130 at 1.8 V. A two-stage CMOS op-amp with current-buffer
(Ahuja) compensation amplifies the AC-coupled electrode signal by 10 in a
non-inverting loop and drives the 10 pF sampling capacitor of a multiplexed
SAR converter. A 6-bit current DAC in the first-stage load cancels the input
offset, and a Python procedure picks its code by binary search on the
output. The input common mode and the foot of the feedback network sit at a
0.6 V reference.

```
                 iref (5 uA)
                    |
              +-------------+  vbp, vbt
              | bias_mirror |----------------------------------+
              +-------------+                                  |
                 +-----------+  out1  +------------------+     |
   vin --------->| amp_input |------->| amp_output       |-----+--> vout --/ --+
   fb ---------->| lvt pair, |<-------| M6, M7, Cc,      |     |     sampling  |
             +-->| degen.    |        | common-gate      |     |     switch  10 pF
             |   | mirror    |        | buffer and its   |     |
             |   |           |        | bias replicas    |     |
             |   +-----------+        +------------------+     |
             |     ^ load_a ^ out1                             |
             |   +-----------+                                 |
             |   | trim_dac  |<-- trim5..trim0                 |
             |   +-----------+                                 |
             |   +------------------+                          |
             +---| feedback_network |<-- sense, tied to vout ahead of the switch
                 +------------------+--- ref (0.6 V)
```

sense must join vout on the amplifier's side of the sampling switch, never
on the capacitor's plate, so that the loop stays closed while the switch is
open for conversion. doc/datasheet.rst is the channel's datasheet, with
its specifications, plots, theory and application notes, and
doc/design.rst gives the circuit, ports and sizing.

## Results

The following table gives each row of the specification with its worst
figure over the corners it is held at, from `signoff run
signoff/preamp.toml` on this revision. Every cell of the channel is
simulated from its extracted layout (capacitance only), with estimated
wire loads only on the nets between cells, and signoff's own table says
"met" for every row.

| Row | Limit | Worst | Corner | Source | Status |
|---|---|---|---|---|---|
| Open-loop DC gain | at least 66 dB | 73.7 dB | ff_hot | extracted | met |
| Unity-gain bandwidth | at least 4 MHz | 5.13 MHz | ss_hot | extracted | met |
| Phase margin, unity gain, 10 pF | at least 60 deg | 75.1 deg | ff_hot | extracted | met |
| Phase margin, gain of 10, 10 pF | at least 60 deg | 77.8 deg | ss_cold | extracted | met |
| Input noise, 0.5 to 150 Hz, worst of codes 0, 32, 63 | at most 6 uVrms | 3.76 uVrms | ff_hot | extracted | met |
| Supply power | at most 0.4 mW | 0.310 mW | tt | extracted | met |
| Closed-loop gain, 50 mV rising and 20 mV falling step | 9.9 to 10.1 | 9.982 | tt | extracted | met |
| Settling to 1 mV on the 10 pF plate, both signs | at most 5 us | 1.90 us | ss_hot | extracted | met |
| Offset after trim, 20 seeds | within 0.3 mV | 0.122 mV | tt | extracted | met |
| Offset before trim, sigma of 20 seeds | reported | 0.79 mV | tt | extracted | reported |
| Untrimmed offset over half-range, 3 sigma | within 0.75 | 0.50 | tt | extracted | met |
| CMRR at DC (stretch) | at least 80 dB | 81.4 dB | tt | extracted | met |
| Model gain error against the transistors | within 10% | 0.00003% | tt | model against extracted | met |
| Tail headroom above Vdsat (project row) | at least 50 mV | 203 mV | ss_cold | extracted | met |
| Pair headroom above Vdsat (project row) | at least 80 mV | 213 mV | ff_hot | extracted | met |
| Gain over 20 seeds, 3 sigma (project row) | 9.9 to 10.1 | 9.957 | tt | extracted | met |
| Phase margin, unity gain, vin through 1 kohm (project row) | at least 60 deg | 72.4 deg | ff_hot | extracted | met |
| Lowest buffer node, plate at 0 V (project row) | at least -300 mV | 177 mV | ff_hot | extracted | met |
| Noise outside amp_input, code 32 (project row) | at most 1.2 uVrms | 1.03 uVrms | ff_hot | extracted | met |
| vout shift while the switch is open (project row) | at most 2 mV | 0.114 mV | ff_hot | extracted | met |
| Model's untrimmed mean less the nominal channel's (project row) | within 0.02 mV | 0.0044 mV | ss_hot | model against extracted | met |

The model is built from block runs (amp_input, amp_output, trim_dac and
the network, each alone at the channel's operating point). Its gain
error agrees with the transistors within 0.0003% at every sign-off
corner, and its untrimmed mean offset with the nominal channel's within
0.0044 mV. It also splits the common-mode current that sets the CMRR
(datasheet section 4.3). The
planted faults miller_cc (phase margin 37.2 deg at ff_hot) and
m6_min_length (DC gain 57.3 dB at ff_hot) are caught in the same run.

The five drawn cells are signed off on their own by `signoff run
signoff/core.toml`: zero DRC errors in the kit's KLayout deck and Magic's
full rules, an LVS match, and one row on each cell's extracted netlist,
at tt, ss_cold and ff_hot or over 20 seeds at tt.

| Cell | Row | Limit | Worst | Corner | Status |
|---|---|---|---|---|---|
| bias_mirror | Tail and DAC unit current against iref | at most 10% | 5.9% | ss_cold | met |
| amp_input | First-stage transconductance | at least 110 uS | 147 uS | ff_hot | met |
| amp_output | Buffer source less sink, sigma of 20 seeds | at most 0.3% | 0.141% | tt | met |
| trim_dac | DNL over 20 seeds | at most 1 LSB | 0.48 LSB | tt | met |
| feedback_network | Ratio, 3 sigma of 20 seeds | 9.95 to 10.1 | 9.974 | tt | met |

The chopped mode (doc/design.rst section 7) adds three choppers around
amp_input, their phase driver and the clock logic chop_clock, which runs
inside ngspice through d_cosim in the transient benches. Its rows are
judged by `signoff run signoff/chopped.toml` at the same five corners,
and every row that is built is met. The run ends SIGNOFF OPEN, not
SIGNOFF PASS, because chopped.limits.toml also holds six rows of
chop_clock's routed block (its slack at the slow and fast corners and its
routing and antenna violations), which stand in signoff/pending until
its flow script exists. The chopper and the driver are simulated from
their schematics, because they are not drawn yet (signoff/pending), and
the five static cells from their extracted layouts, so signoff's table
says "met on the schematic". The following table gives the worst figure
of each row that is built.

| Row | Limit | Worst | Corner |
|---|---|---|---|
| Pair headroom at its own drains, each held phase | at least 80 mV | 210 mV | ff_hot |
| Unity-gain phase margin, 10 pF, each held phase | at least 60 deg | 71.7 deg | ff_hot |
| Gain-of-10 phase margin, 10 pF, each held phase | at least 60 deg | 101.9 deg | ff_hot |
| Closed-loop gain on the phase-averaged output, 50 mV rising | 9.9 to 10.1 | 9.967 | ff_hot |
| Closed-loop gain on the phase-averaged output, 20 mV falling | 9.9 to 10.1 | 9.953 | ff_hot |
| Settling to 1 mV after a chopper edge, each phase | before sample rises (93.75 us) | 1.09 us | ss_hot |
| vout 5 ns after sample falls, less its window's level | at most 1 mV | 0.024 mV | ss_cold |
| Ripple (phase 1 less phase 2), sigma of 5 seeds | at least 2 mV | 8.8 mV | tt |
| vout settled after chop_en falls | within 500 us | 0.94 us | ss_hot |
| Sampled vout settled after chop_en rises, nominal and 5 seeds | within 500 us | 183.5 us | tt, seed 3 |
| Offset of the input current across 1 Mohm, code 32 | within 50 uV | -25.9 uV | ss_hot |
| Supply power with the driver, chopping | at most 0.4 mW | 0.372 mW | ff_hot |
| Offset after the chopped trim, 20 seeds | within 0.3 mV | 0.094 mV | tt |
| Offset after the trim with chop_en low, 20 seeds | within 0.3 mV | 0.086 mV | tt |
| Input noise, 0.5 to 150 Hz, chopped noise model | at most 1.5 uVrms | 1.06 uVrms | ff_hot |
| Chopper on-resistance, 12.5 uA at 0.73 V | at most 1 kohm | 794 ohm | ss_hot |
| Driver dead time, gate chopper phases | at least 1 ns | 2.46 ns | ff_cold |
| Driver overlap, drain chopper phases | at least 1 ns | 1.99 ns | ff_cold |
| Driver power at 4 kHz | at most 1000 nW | 9.1 nW | ff_hot |
| chop_clock testbench failures, 9201 checks | none | 0 | logic |
| Co-simulated chop_clock: period, sample window, reset level | 250 us, 30.27 us, 0 V | met | tt |

In chopped mode the upstream coupling network's bias resistance may be
at most 1 Mohm (318 nF for the 0.5 Hz corner), because the gate chopper
and its junctions draw up to 25.9 pA at the CI corners and 40.5 pA at fs,
1.62 V, 70 C before trim. The SAR's sample window ends one clock ahead of
each chopper edge, and samples from a change of chop_en until two
chopping periods after it are not valid.

The chopped noise is a model on the .noise densities of both held
phases, because ngspice has no periodic noise analysis: the pair's and
the mirror's flicker noise is folded from the odd harmonics of 4 kHz,
and every white part and every unchopped group is kept whole. The
untrimmed offset falls from a sigma of 0.621 mV with chop_en low to
0.383 mV chopped, where the buffer's source-to-sink mismatch, which the
chopper does not reach, is most of what is left. The planted faults chop_en_at_once (551 testbench
failures) and drain_phases_bbm (overlap below 0 ns at every corner) are
caught in the same run.

The channel also holds every row at the nine crossing corners that CI
leaves out (doc/crossings.rst, from `make crossings`), except the
closed-loop gain, which the specification holds at tt alone: at fs,
1.98 V, 70 C with low passives the gain at ref is 9.862, and the 20 mV
falling step reads 9.823. The DC gain is tightest there, 66.8 dB against
66 dB. The unity-gain follower crosses 0 dB once at every corner run,
and its margin stays at 75 deg or more over the crossings and over tt and
ss at both ends of supply and temperature (`make margin-crossings`).
The stretch CMRR row, met at tt with the 5 uA bench current, falls to
71 and 72 dB with 4 or 6 uA (`make cmrr-bias`) and to 41 dB at the fs
crossings. The long records run outside CI are in
doc/records.rst: 10,000 modelled parts and 200 mismatch seeds on
transistors, every one trimmed within 0.3 mV, and the 20 trimmed seeds
read at 0 and 70 C and at 1.62 and 1.98 V, where one seed reads
-0.306 mV at 70 C after its trim at 27 C (the trim row is held at 27 C). Parts
of the specification still open, if any, are listed with their reasons in
signoff/pending, which CI prints.

## Use

The project needs `signoff`, the sign-off command installed on the build
machines, together with xschem, ngspice (with its d_cosim bridge to
Icarus), Icarus Verilog, Yosys, Magic, Netgen, KLayout and the sky130A PDK
under $PDK_ROOT. Only a run whose last line is SIGNOFF PASS is
signed off.

Set up once, then build, run one bench or run the whole test:

```
python3 -m pip install -r requirements.txt && make
make sim BENCH=openloop CORNER=ss_cold
make test
```

`make` netlists the leaf schematics into build/netlist and draws the five
layouts into build/layout, and `make build/rtl/chop_clock.vvp` compiles
chop_clock for the co-simulated benches. `make sim` runs one bench at one corner with
`signoff sim`, and `make typical` runs every bench at tt. `make test` runs
the unit tests and `signoff run` on every configuration in signoff/, then
prints signoff's results tables and signoff/pending. `make crossings`
runs the shortest benches, the channel bench and the model at the
crossing corners, outside CI, and `make margin-crossings` the
unity-gain loops and the UGB at tt and ss over both ends of supply and
temperature. `make cmrr-bias` runs the openloop and
model benches at tt with 4, 5 and 6 uA of bench current. `make
trim-yield` trims 10,000 parts drawn from the model, `make
mismatch-200` runs the trim bench over 200 seeds, and `make trim-drift`
reads the 20 trimmed seeds at 0 and 70 C and at 1.62 and 1.98 V. `make
output-range` sweeps the closed-loop channel for its linear output range
at the five sign-off corners and the nine crossing corners. `make
plate-check` reruns the loop benches at the sign-off corners without the
metal 3 to metal 4 overlap that Magic adds under Cc's plates (doc/design.rst
section 6). `make plots`
runs the benches behind the datasheet's plots and rewrites them in doc/,
with the layout pictures. `make pair-op` and `make op-point` print the operating
points quoted in doc/design.rst.

The leaf schematics of bias_mirror, amp_input and amp_output are drawn in
xschem. The sheets of trim_dac, feedback_network, chopper and
chop_driver are typed out by the script of the same name in cells/, and
`make schematics` rewrites them after an edit to a script.

## Layout of the repository

| Path | Contents |
|---|---|
| cells/ | leaf schematics and symbols, drawn in xschem except trim_dac, feedback_network, chopper and chop_driver, which their scripts type out |
| spice/ | preamp_amp, preamp_channel and preamp_channel_chopped, hand-written SPICE with wire loads |
| rtl/ | chop_clock, its co-simulation wrapper and its self-checking testbench |
| layout/ | Magic scripts of the five cells, their shared painting procedures and the picture script |
| benches/ | ngspice decks, their measurement includes, the noise split, and the trim, model, drift, chopped noise and logic command benches |
| preamp/ | the production trim procedure, the channel model, the chopped noise model, the chopped transient measures, the long-record readers and the ngspice pipe |
| checks/ | operating-point decks, the output-range sweep, the plate check and the chopped benches at fs, 1.62 V, 70 C, with their configurations, outside sign-off |
| records/ | configuration and bench of the trim drift record, run outside CI |
| signoff/ | sign-off configurations of the channel, the chopped channel and the drawn core, locked limits and the pending list |
| crossings/ | configuration of the crossing corners, run outside CI |
| plots/ | the plot script, its configuration and the code sweep bench |
| tests/ | unit tests, test decks in tests/cases and planted faults |
| doc/ | datasheet, design, long records, crossing corners, design review, failure notes and plots |
