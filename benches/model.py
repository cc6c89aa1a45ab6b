#!/usr/bin/env python3
# ----------------------------------------------------------------------
# model.py  block runs for the channel model, and its gain check
# ----------------------------------------------------------------------

import json
import math
import os
import re
import statistics
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from preamp.benches import bench_current, load                        # noqa: E402
from preamp.model import (CommonMode, Dac, Loop, ModelError, Noise,   # noqa: E402
                          OffsetSources, Stages, difference_pct, fit_noise,
                          gain_error)
from preamp.ngspice import Simulator, SpiceError, read_value, run_batch  # noqa: E402
from preamp.trim import MIDSCALE, TrimError                           # noqa: E402

REPLICAS  = 64                 # per device group under mismatch; parse time grows faster than linear
GATE_STEP = 1e-3               # V, for the pair's gm
STEPPED   = "@@gate-stepped"
KINDS     = ("vpd", "vmd", "vsd", "vrd", "vkd", "vnd", "vud")
SCHEMATICS = ROOT / "build" / "netlist"
CODES     = (0, MIDSCALE - 1, MIDSCALE, 63)

# ----------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------

HEAD = """\
* model: {title}
.include {header}
{mismatch}.include {netlist}
.include {root}/spice/preamp_amp.spice
.include {root}/spice/preamp_channel.spice
.param ibias={ibias}
"""

BOARD = """\
vdd    vdd   0     {vdd}
vss    vss   0     0
vref   vrefs 0     {vref}
rref   vrefs ref   10
iref   vdd   iref  {ibias}
riref  vdd   iref  10meg
ciref  vdd   iref  1p
vin    vins  0     {vref} ac 1
rin    vins  vin   10k noisy=0
vt5    trim5 0     {vdd}
vt4    trim4 0     0
vt3    trim3 0     0
vt2    trim2 0     0
vt1    trim1 0     0
vt0    trim0 0     0
"""

# The loop is closed at DC through 1 GH and opened above a few uHz by
# 1 F, whose foot vcm carries the common mode in the second run.
AMPLIFIER = """\
xbias    vdd vss iref vbp vbt  bias_mirror
xamp     vdd vss vbp vbt vin inn vout trim0 trim1 trim2 trim3 trim4 trim5
+        preamp_amp
xnetwork vout fb ref vss  feedback_network
cload    vout  0   10p
lloop    fb    inn   1g
closed   inn   acg   1
vcm      acg   0     0 ac 0

.control
set num_threads=1
set numdgt=12
op
let tail = v(xamp.xinput.tail)
let out1 = v(xamp.out1)
let load_a = v(xamp.load_a)
let x = v(xamp.xoutput.x)
let vbn = v(xamp.xoutput.vbn)
let xr = v(xamp.xoutput.xr)
print v(vdd) v(vin) v(inn) v(vout) v(vbp) vbn v(vbt) tail out1 load_a x xr

ac lin 1 1 1
let differential_gain = real(v(vout))
print differential_gain
alter @vcm[acmag] = 1
ac lin 1 1 1
let common_gain = real(v(vout))
print common_gain

alter @vcm[acmag] = 0
* to 100 kHz for the white floor; the spectrum is the plot before the
* integrated one, whatever their numbers
noise v(vout) vin dec 20 0.5 100k
setplot previous
wrdata amplifier_noise.txt inoise_spectrum
.endc
.end
"""

CHANNEL = """\
xdut   vdd vss iref ref vin vout vout trim0 trim1 trim2 trim3 trim4 trim5
+      preamp_channel
cload  vout  0     10p

.control
set num_threads=1
set numdgt=12
ac lin 1 1 1
let channel_gain = real(v(vout))
print channel_gain
.endc
.end
"""

# fb sees the network alone, with sense at the output's rest level
NETWORK = """\
vss      vss   0     0
vsense   sense 0     {{vref}} ac 1
vref     vrefs 0     {{vref}}
rref     vrefs ref   10
ifb      0     fb    0 ac 0
xnetwork sense fb ref vss  feedback_network

.control
set num_threads=1
set numdgt=12
ac lin 1 1 1
let beta = real(v(fb))
let network_g = -real(i(vsense))
print beta network_g
alter @vsense[acmag] = 0
alter @ifb[acmag] = 1
ac lin 1 1 1
let network = real(v(fb))
print network
.endc
.end
"""

# the DAC's outputs are held at the amplifier's own load_a and out1
DAC = """\
xbias  vdd vss iref vbp vbt  bias_mirror
xtrim  vdd vss vbt trim0 trim1 trim2 trim3 trim4 trim5 trim_a trim_b  trim_dac
vheld_a trim_a 0   {load_a}
vheld_b trim_b 0   {out1} ac 0

.control
set num_threads=1
set numdgt=12
{codes}
{midscale}
op
let dac_a_current = i(vheld_a)
let dac_b_current = i(vheld_b)
print dac_a_current dac_b_current
alter @vheld_b[acmag] = 1
ac lin 1 1 1
let dac_g = -real(i(vheld_b))
print dac_g
.endc
.end
"""


# amp_input alone, out1 held: its Norton current for a differential and a
# common-mode input, then its own conductance at out1. The DAC's share at
# midscale is fed into load_a, so the mirror carries its channel current.
# The common-mode run is repeated with inn at inp, then with out1 at
# load_a as well, to split the common-mode current by its causes.
INPUT_STAGE = """\
vdd    vdd   0     {vdd}
vss    vss   0     0
vbp    vbp   0     {vbp}
idac   0     load_a {dac_a}
vinp   inp   0     {inp} ac 0.5
vinn   inn   0     {inn} ac 0.5 180
vout1  out1  0     {out1} ac 0
xinput vdd vss vbp inp inn out1 load_a load_a out1 load_a  amp_input

.control
set num_threads=1
set numdgt=12
op
let input_current = i(vout1)
print input_current
ac lin 1 1 1
let input_gm = real(i(vout1))
print input_gm
alter @vinp[acmag] = 1
alter @vinn[acmag] = 1
alter @vinn[acphase] = 0
ac lin 1 1 1
let input_common_gm = real(i(vout1))
print input_common_gm
alter @vinp[acmag] = 0
alter @vinn[acmag] = 0
alter @vout1[acmag] = 1
ac lin 1 1 1
let input_g = -real(i(vout1))
print input_g

alter @vout1[acmag] = 0
alter @vinp[acmag] = 1
alter @vinn[acmag] = 1
alter vinn dc = {inp}
ac lin 1 1 1
let balanced_common_gm = real(i(vout1))
print balanced_common_gm
alter vout1 dc = {load_a}
ac lin 1 1 1
let symmetric_common_gm = real(i(vout1))
print symmetric_common_gm
.endc
.end
"""

# amp_output alone, vout held: M6's current per volt at out1, the buffer
# and sink at out1, then M6 and M7 at vout
OUTPUT_STAGE = """\
vdd     vdd   0     {vdd}
vss     vss   0     0
vbp     vbp   0     {vbp}
vout1   out1  0     {out1} ac 1
vvout   vout  0     {vout} ac 0
xoutput vdd vss vbp out1 vout  amp_output

.control
set num_threads=1
set numdgt=12
op
let output_current = -i(vout1)
print output_current
ac lin 1 1 1
let output_gm = real(i(vvout))
let output_g = -real(i(vout1))
print output_gm output_g
alter @vout1[acmag] = 0
alter @vvout[acmag] = 1
ac lin 1 1 1
let stage2_g = -real(i(vvout))
print stage2_g
.endc
.end
"""


def code_setting(vdd, code):
    return [f"alter vt{bit} dc={vdd * (code >> bit & 1):g}" for bit in range(6)]


def code_runs(vdd, codes):
    """One operating point per code, printing the steered current."""
    lines = []
    for code in codes:
        lines += code_setting(vdd, code)
        lines += ["op", f"let steered_{code} = i(vheld_a) - i(vheld_b)", f"print steered_{code}"]
    return "\n".join(lines)


# ----------------------------------------------------------------------
# Replicas
# ----------------------------------------------------------------------

def instances(cell):
    """Instance lines of a schematic netlist by name, continuations joined."""
    lines = []
    for line in (SCHEMATICS / f"{cell}.spice").read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return {line.split()[0]: line for line in lines if line[:1] in "Xx"}


def group(devices, base, numbered=False):
    """Every instance of a device: a bus such as XMS[4:0], or XRA0, XRA1."""
    pattern = re.compile(re.escape(base) + (r"\d+" if numbered else r"(\[\d+\])?"))
    found = [line for name, line in devices.items() if pattern.fullmatch(name)]
    if not found:
        raise ModelError(f"the schematic has no device {base}")
    return found


def copied(lines, name, nodes):
    """Schematic device lines as a copy on other nodes.

    nodes maps the group's ports to the replica deck's nodes; every other
    node is inside the group and gets the copy's own name.
    """
    copy = []
    for index, line in enumerate(lines):
        tokens = line.split()
        model = next((position for position, token in enumerate(tokens)
                      if token.startswith("sky130_fd_pr__")), None)
        if model is None or model < 3:
            raise ModelError(f"cannot read the terminals of {line!r}")
        terminals = [nodes.get(node, f"{name}_{node}") for node in tokens[1:model]]
        copy.append(" ".join([f"{name}_{index}"] + terminals + tokens[model:]))
    return copy


class Replicas:
    """The offset sources' device groups, drawn from their schematics.

    Each group is a device with its degeneration, and its ports are the
    nets that the replica deck holds: the drain, the gate and the rails.
    """

    def __init__(self):
        amp_input, amp_output = instances("amp_input"), instances("amp_output")
        trim = instances("trim_dac")
        self.pair = group(amp_input, "XMP1")
        self.tail = group(amp_input, "XMP0")
        self.diode = group(amp_input, "XMN1") + group(amp_input, "XRA", numbered=True)
        self.output = group(amp_input, "XMN2") + group(amp_input, "XRB", numbered=True)
        self.source = group(amp_output, "XMS") + group(amp_output, "XRS", numbered=True)
        self.bias_source = group(amp_output, "XMP6") + group(amp_output, "XRP", numbered=True)
        self.sink = (group(amp_output, "XMK") + group(amp_output, "XML")
                     + group(amp_output, "XRK", numbered=True))
        self.bias_sink = (group(amp_output, "XMN6") + group(amp_output, "XMN7")
                          + group(amp_output, "XRN", numbered=True))
        self.unit = group(trim, "XMU0")

    def copies(self, index):
        """One replica of every group, drains on their own held nodes."""
        rails = {"vdd": "vdd", "vss": "vss"}
        return (copied(self.pair, f"xpair{index}",
                       {"dp1": f"pd{index}", "inp": "gpair", "tail": "tail"})
                + copied(self.diode, f"xmir{index}",
                         {**rails, "dm1": f"md{index}", "load_a": "gload"})
                + copied(self.source, f"xsrc{index}",
                         {**rails, "x": f"sd{index}", "vbp": "vbp"})
                + copied(self.bias_source, f"xrep{index}",
                         {**rails, "xr": f"rd{index}", "vbp": "vbp"})
                + copied(self.sink, f"xsnk{index}",
                         {**rails, "out1": f"kd{index}", "vbn": "vbn"})
                + copied(self.bias_sink, f"xdio{index}",
                         {**rails, "vbn": f"vbn{index}"})
                + copied(self.unit, f"xunit{index}",
                         {**rails, "unit0": f"ud{index}", "vbt": "vbt"}))

    def deck(self, op, mismatch=False):
        """Each group on its own node voltages, one ammeter a group.

        The nominal deck holds one copy of each group, since every copy
        carries the same current without mismatch.
        """
        count = replica_count(mismatch)
        lines = [
            f"vdd    vdd    0  {op['v(vdd)']}",
            "vss    vss    0  0",
            f"vgpair gpair  0  {op['v(vin)']}",
            f"vtail  tail   0  {op['tail']}",
            f"vload  gload  0  {op['load_a']}",
            f"vbp    vbp    0  {op['v(vbp)']}",
            f"vbn    vbn    0  {op['vbn']}",
            f"vbt    vbt    0  {op['v(vbt)']}",
            f"vdout  dout   0  {op['out1']}",
        ]

        # the mirror's output side, drain at out1, for the nominal difference
        lines += copied(self.output, "xout", {"vss": "vss", "dm2": "dout", "load_a": "gload"})

        # MP1 once more with its drain where MP2's is, and the tail on
        # its own drain for its conductance
        if not mismatch:
            lines += [f"vpb    pb     0  {op['load_a']}", f"vtd    td     0  {op['tail']}"]
            lines += copied(self.pair, "xpairb", {"dp1": "pb", "inp": "gpair", "tail": "tail"})
            lines += copied(self.tail, "xtail", {"tail": "td", "vbp": "vbp", "vdd": "vdd"})

        for index in range(count):
            lines += [
                f"vpd{index} pd{index} 0 {op['out1']}",
                f"vmd{index} md{index} 0 {op['load_a']}",
                f"vsd{index} sd{index} 0 {op['x']}",
                f"vrd{index} rd{index} 0 {op['xr']}",
                f"vkd{index} kd{index} 0 {op['out1']}",
                f"vnd{index} vbn{index} 0 {op['vbn']}",
                f"vud{index} ud{index} 0 {op['load_a']}",
            ]
            lines += self.copies(index)

        names = ["vdout"] + ([] if mismatch else ["vpb", "vtd"])
        names += [f"{kind}{index}" for index in range(count) for kind in KINDS]
        control = ["", ".control", "set num_threads=1", "set numdgt=12", "op"]
        control += [f"print i({name})" for name in names]

        # the nominal run also steps the pair's gate for gm1, and the tail's
        # drain for its conductance
        if not mismatch:
            control += [f"echo {STEPPED}", f"alter vgpair dc={op['v(vin)'] - GATE_STEP}",
                        f"alter vtd dc={op['tail'] + GATE_STEP}", "op", "print i(vtd)"]
            control += [f"print i(vpd{index})" for index in range(count)]
        control += [".endc", ".end", ""]
        return "\n".join(lines + control)


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise SystemExit(f"Error: ${name} is not set")
    return value


def read_all(text, names):
    return {name: read_value(text, name) for name in names}


def read_spectrum(path):
    """Frequency and density in V^2/Hz from a wrdata file."""
    hertz, density = [], []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            columns = [float(column) for column in line.split()]
        except ValueError:
            raise SpiceError(f"{path} line {number} is not numeric: {line!r}") from None
        if len(columns) != 2:
            raise SpiceError(f"{path} line {number} has {len(columns)} columns, not 2")
        hertz.append(columns[0])
        density.append(columns[1] ** 2)
    if not hertz:
        raise SpiceError(f"{path} holds no noise points")
    return hertz, density


class Runs:
    def __init__(self, folder):
        self.folder = Path(folder)
        self.header = environment("SIGNOFF_HEADER")
        self.netlist = environment("SIGNOFF_NETLIST")
        self.vdd = float(environment("SIGNOFF_VDD"))
        self.kelvin = float(environment("SIGNOFF_TEMP")) + 273.15

    def run(self, name, title, body, mismatch=False):
        head = HEAD.format(title=title, header=self.header, netlist=self.netlist, root=ROOT,
                           ibias=bench_current(),
                           mismatch=".param MC_MM_SWITCH=1\n" if mismatch else "")
        deck = self.folder / f"{name}.sp"
        deck.write_text(head + "\n" + body)
        return run_batch(deck, cwd=self.folder)

    def amplifier(self):
        text = self.run("amplifier", "open-loop amplifier, gain, common mode and noise",
                        BOARD + AMPLIFIER)
        op = read_all(text, ["v(vdd)", "v(vin)", "v(inn)", "v(vout)", "v(vbp)", "vbn",
                             "v(vbt)", "tail", "out1", "load_a", "x", "xr"])
        differential = read_value(text, "differential_gain")
        common = read_value(text, "common_gain")
        spectrum = read_spectrum(self.folder / "amplifier_noise.txt")
        return op, differential, common, spectrum

    def channel(self):
        text = self.run("channel", "closed-loop channel gain at 1 Hz", BOARD + CHANNEL)
        return read_value(text, "channel_gain")

    def network(self):
        text = self.run("network", "feedback ratio and source resistance at fb", NETWORK)
        return read_all(text, ["beta", "network_g", "network"])

    def dac(self, op):
        body = BOARD + DAC.format(load_a=op["load_a"], out1=op["out1"],
                                  codes=code_runs(self.vdd, CODES),
                                  midscale="\n".join(code_setting(self.vdd, MIDSCALE)))
        text = self.run("dac", "trim DAC currents and conductance on held outputs", body)
        return ({code: read_value(text, f"steered_{code}") for code in CODES},
                read_all(text, ["dac_a_current", "dac_b_current", "dac_g"]))

    def input_stage(self, op, dac_a):
        body = INPUT_STAGE.format(vdd=op["v(vdd)"], vbp=op["v(vbp)"], inp=op["v(vin)"],
                                  inn=op["v(inn)"], out1=op["out1"], load_a=op["load_a"],
                                  dac_a=dac_a)
        text = self.run("input_stage", "amp_input alone at the channel's rest", body)
        return read_all(text, ["input_current", "input_gm", "input_common_gm", "input_g",
                               "balanced_common_gm", "symmetric_common_gm"])

    def output_stage(self, op):
        body = OUTPUT_STAGE.format(vdd=op["v(vdd)"], vbp=op["v(vbp)"],
                                   out1=op["out1"], vout=op["v(vout)"])
        text = self.run("output_stage", "amp_output alone at the channel's rest", body)
        return read_all(text, ["output_current", "output_gm", "output_g", "stage2_g"])

    def channel_offset(self):
        """The nominal channel's untrimmed offset, read as the trim bench reads it."""
        trim_bench = load("trim")
        deck = trim_bench.write_deck(self.folder, name="channel_offset",
                                     header=self.header, netlist=self.netlist)
        with Simulator(deck, cwd=self.folder) as simulator:
            channel = trim_bench.Channel(simulator)
            gain = channel.gain()
            readings = [trim_bench.input_offset(*channel.output(code), gain)
                        for code in (MIDSCALE - 1, MIDSCALE)]
        return statistics.fmean(readings)

    def replicas(self, replicas, op, mismatch):
        title = "offset source replicas" + (", mismatch on" if mismatch else ", nominal")
        text = self.run("replicas_mismatch" if mismatch else "replicas_nominal", title,
                        replicas.deck(op, mismatch), mismatch=mismatch)
        if mismatch:
            return text, None
        base, stepped = text.split(STEPPED)
        return base, stepped


def replica_count(mismatch):
    return REPLICAS if mismatch else 1


def currents(text, kind, sign=1, mismatch=False):
    return [sign * read_value(text, f"i({kind}{index})")
            for index in range(replica_count(mismatch))]


# ----------------------------------------------------------------------
# Model
# ----------------------------------------------------------------------

def build(runs):
    op, differential, common, spectrum = runs.amplifier()
    network = runs.network()
    steered, held = runs.dac(op)
    first = runs.input_stage(op, held["dac_a_current"])
    second = runs.output_stage(op)
    replicas = Replicas()
    nominal, stepped = runs.replicas(replicas, op, mismatch=False)
    drawn, _ = runs.replicas(replicas, op, mismatch=True)

    # gain from the blocks, each alone at the channel's rest
    stages = Stages(
        gm_differential=first["input_gm"],
        gm_common=first["input_common_gm"],
        g_input=first["input_g"],
        g_output=second["output_g"],
        g_dac=held["dac_g"],
        gm2=second["output_gm"],
        g_stage2=second["stage2_g"],
        g_network=network["network_g"])
    loop = stages.loop(network["beta"])

    # the whole amplifier's own gain, printed beside the model's
    amplifier = Loop(a0=differential - common / 2, common=common, beta=network["beta"])

    # DC current left at out1 by the blocks at their held rest
    out1_residual = (first["input_current"] + held["dac_b_current"]
                     - second["output_current"])

    # gm1 from the nominal pair, stepped 1 mV further on
    pair = currents(nominal, "vpd")
    gm1 = statistics.fmean((after - before) / GATE_STEP
                           for before, after in zip(pair, currents(stepped, "vpd")))

    # the tail's current falls as its drain rises
    g_tail = -(read_value(stepped, "i(vtd)") - read_value(nominal, "i(vtd)")) / GATE_STEP
    common_mode = CommonMode(rest=first["input_common_gm"],
                             balanced=first["balanced_common_gm"],
                             symmetric=first["symmetric_common_gm"], g_tail=g_tail)

    # NMOS sinks draw from their held drains, so their sources read negative
    mirror_side = statistics.fmean(currents(nominal, "vmd", -1))
    offsets = OffsetSources(
        gm1=gm1,
        pair_vt=statistics.stdev(currents(drawn, "vpd", mismatch=True)) / gm1,
        mirror_sigma=statistics.stdev(currents(drawn, "vmd", -1, mismatch=True)),
        source_sigma=statistics.stdev(currents(drawn, "vsd", mismatch=True)),
        bias_source_sigma=statistics.stdev(currents(drawn, "vrd", mismatch=True)),
        sink_sigma=statistics.stdev(currents(drawn, "vkd", -1, mismatch=True)),
        bias_sink_sigma=statistics.stdev(currents(drawn, "vnd", -1, mismatch=True)),
        pair_mean=statistics.fmean(pair) - read_value(nominal, "i(vpb)"),
        mirror_mean=-read_value(nominal, "i(vdout)") - mirror_side,
        buffer_mean=second["output_current"],
        dac_midscale=(steered[MIDSCALE - 1] + steered[MIDSCALE]) / 2)

    # the same buffer term from copies of the schematic's groups, for comparison
    buffer_replicas = (statistics.fmean(currents(nominal, "vkd", -1))
                       - statistics.fmean(currents(nominal, "vsd")))

    units = currents(drawn, "vud", mismatch=True)
    dac = Dac(unit=(steered[0] - steered[63]) / (2 * 63),
              unit_sigma=statistics.stdev(units) / statistics.fmean(units),
              gm1=gm1)

    flicker, white = fit_noise(*spectrum)
    noise = Noise(flicker=flicker, white=white, network=network["network"],
                  kelvin=runs.kelvin)

    return Model(op, stages, loop, amplifier, out1_residual, common_mode, offsets,
                 buffer_replicas, dac, noise)


@dataclass
class Model:
    op: dict
    stages: Stages
    loop: Loop
    amplifier: Loop
    out1_residual: float
    common_mode: CommonMode
    offsets: OffsetSources
    buffer_replicas: float
    dac: Dac
    noise: Noise


def main():
    folder = environment("SIGNOFF_DIR")
    runs = Runs(folder)
    try:
        model = build(runs)
        channel_gain = runs.channel()
        channel_offset = runs.channel_offset()
        loop = model.loop
        error = gain_error(channel_gain, loop.beta)
        difference = difference_pct(loop.gain_error(), error)
        a0_difference = difference_pct(loop.a0, model.amplifier.a0)
    except (SpiceError, ModelError, TrimError, ValueError,
            statistics.StatisticsError) as failure:
        print(f"Error: {failure}", file=sys.stderr)
        return 1

    stages, offsets, dac, noise = model.stages, model.offsets, model.dac, model.noise
    common_mode, op = model.common_mode, model.op
    figures = {
        "stage1_gm_us":               -stages.gm_differential * 1e6,
        "stage1_common_gm_ns":        -stages.gm_common * 1e9,
        "out1_input_ns":              stages.g_input * 1e9,
        "out1_output_ns":             stages.g_output * 1e9,
        "out1_dac_ns":                stages.g_dac * 1e9,
        "out1_residual_na":           model.out1_residual * 1e9,
        "stage1_gain_db":             20 * math.log10(abs(stages.first_gain())),
        "stage2_gm_us":               -stages.gm2 * 1e6,
        "vout_output_us":             stages.g_stage2 * 1e6,
        "vout_network_us":            stages.g_network * 1e6,
        "stage2_gain_db":             20 * math.log10(abs(stages.second_gain())),
        "a0_db":                      loop.a0_db(),
        "a0_amplifier_db":            model.amplifier.a0_db(),
        "a0_diff_pct":                a0_difference,
        "cmrr_db":                    loop.cmrr_db(),
        "cmrr_amplifier_db":          model.amplifier.cmrr_db(),
        "cm_imbalance_ns":            -common_mode.imbalance() * 1e9,
        "cm_asymmetry_ns":            -common_mode.asymmetry() * 1e9,
        "cm_residual_ns":             -common_mode.residual() * 1e9,
        "tail_g_ns":                  common_mode.g_tail * 1e9,
        "rest_input_uv":              (op["v(vin)"] - op["v(inn)"]) * 1e6,
        "out1_load_a_mv":             (op["out1"] - op["load_a"]) * 1e3,
        "buffer_mean_na":             offsets.buffer_mean * 1e9,
        "buffer_replica_mean_na":     model.buffer_replicas * 1e9,
        "common_mode_term_ppm":       loop.common_mode_term() * 1e6,
        "loop_term_ppm":              loop.loop_term() * 1e6,
        "beta":                       loop.beta,
        "model_gain":                 loop.gain(),
        "channel_gain":               channel_gain,
        "gain_error_model_pct":       loop.gain_error() * 100,
        "gain_error_transistors_pct": error * 100,
        "gain_error_diff_pct":        difference,
        "gm1_us":                     offsets.gm1 * 1e6,
        "offset_mean_mv":             offsets.mean() * 1e3,
        "offset_channel_mv":          channel_offset * 1e3,
        "offset_mean_diff_mv":        (offsets.mean() - channel_offset) * 1e3,
        "offset_sigma_mv":            offsets.sigma() * 1e3,
    }
    figures.update({f"offset_{name}_mean_mv": mean * 1e3
                    for name, (mean, _) in offsets.terms().items()})
    figures.update({f"offset_{name}_sigma_mv": sigma * 1e3
                    for name, (_, sigma) in offsets.terms().items() if name != "dac"})
    figures.update({
        "dac_lsb_mv":                 dac.lsb() * 1e3,
        "dac_unit_sigma_pct":         dac.unit_sigma * 100,
        "noise_flicker_nv_1hz":       noise.flicker ** 0.5 * 1e9,
        "noise_white_nv":             noise.white ** 0.5 * 1e9,
        "noise_uvrms":                noise.rms() * 1e6,
    })
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    parameters = {"corner": os.environ.get("SIGNOFF_CORNER", ""),
                  "stages": vars(stages), "loop": vars(loop),
                  "common_mode": vars(common_mode), "offsets": vars(offsets),
                  "dac": vars(dac), "noise": vars(noise)}
    (Path(folder) / "model.json").write_text(json.dumps(parameters, indent=2) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())
