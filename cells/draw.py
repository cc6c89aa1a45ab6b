#!/usr/bin/env python3
# ----------------------------------------------------------------------
# draw.py  writes the leaf schematics and symbols
# ----------------------------------------------------------------------
#
# Every leaf is typed out here as a table of kit devices, each with the
# reason for its size, and drawn as an xschem sheet whose device pins carry
# net labels. Run `python3 cells/draw.py` after an edit and commit the .sch
# and .sym files with this script. `make test` fails while they differ.

import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent

PDK = "sky130_fd_pr"

FET_PARAMS = (
    "nf={nf}\n"
    "mult=1\n"
    "ad=\"'int((nf+1)/2) * W/nf * 0.29'\"\n"
    "pd=\"'2*int((nf+1)/2) * (W/nf + 0.29)'\"\n"
    "as=\"'int((nf+2)/2) * W/nf * 0.29'\"\n"
    "ps=\"'2*int((nf+2)/2) * (W/nf + 0.29)'\"\n"
    "nrd=\"'0.29 / W'\" nrs=\"'0.29 / W'\"\n"
    "sa=0 sb=0 sd=0\n"
    "model={model}\n"
    "spiceprefix=X\n"
)

# pin offsets of the kit symbols, from their .sym files
PINS = {
    "nfet": {"D": (20, -30), "G": (-20, 0), "S": (20, 30), "B": (20, 0)},
    "pfet": {"D": (20, 30), "G": (-20, 0), "S": (20, -30), "B": (20, 0)},
    "res":  {"P": (0, -30), "M": (0, 30), "B": (-20, 0)},
    "cap":  {"c0": (0, -30), "c1": (0, 30)},
}


# ----------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------

class Device:
    def __init__(self, name, kind, symbol, params, nets, reason, count=1):
        self.name = name if count == 1 else f"{name}[{count - 1}:0]"
        self.kind = kind
        self.symbol = symbol
        self.params = params
        self.nets = nets
        self.reason = reason


def fet(name, model, w, l, d, g, s, b, reason, nf=1, count=1):
    kind = "nfet" if model.startswith("nfet") else "pfet"
    params = f"L={l}\nW={w}\n" + FET_PARAMS.format(nf=nf, model=model)
    return Device(name, kind, f"{PDK}/{model}.sym", params,
                  {"D": d, "G": g, "S": s, "B": b}, reason, count)


# res_high_po is drawn only at these widths, each a kit device of its own
RES_WIDTHS = {0.35: "0p35", 0.69: "0p69", 1.41: "1p41", 2.85: "2p85", 5.73: "5p73"}


def res(name, w, l, p, m, b, reason):
    model = f"res_high_po_{RES_WIDTHS[w]}"
    params = f"L={l}\nmodel={model}\nspiceprefix=X\nmult=1"
    return Device(name, "res", f"{PDK}/{model}.sym", params,
                  {"P": p, "M": m, "B": b}, reason)


def cap(name, w, l, c0, c1, reason):
    params = f"model=cap_mim_m3_1 W={w} L={l} MF=1 spiceprefix=X"
    return Device(name, "cap", f"{PDK}/cap_mim_m3_1.sym", params,
                  {"c0": c0, "c1": c1}, reason)


# ----------------------------------------------------------------------
# bias_mirror
# ----------------------------------------------------------------------

BIAS_MIRROR = (
    [("vdd", "iopin"), ("vss", "iopin"), ("iref", "ipin"),
     ("vbp", "opin"), ("vbn", "opin"), ("vbt", "opin")],
    [
        fet("MN0", "nfet_01v8", 4, 4, "iref", "iref", "vss", "vss",
            "iref diode, 5 uA, long for flicker"),
        fet("MN5", "nfet_01v8", 4, 4, "vbp", "iref", "vss", "vss",
            "1:1 copy into the vbp diode"),
        fet("MP5", "pfet_01v8", 20, 4, "vbp", "vbp", "vdd", "vdd",
            "vbp diode, the 5 uA PMOS unit"),
        fet("MP6", "pfet_01v8", 80, 16, "xr", "vbp", "vdd", "vdd",
            "replica of the buffer source, full current", count=5),
        fet("MP7", "pfet_01v8", 20, 0.5, "vbn", "vss", "xr", "xr",
            "replica of the buffer, sets VSD of MP6", count=5),
        fet("MN6", "nfet_01v8", 16, 20, "vbn", "vbn", "vbn_mid", "vss",
            "vbn diode, upper half of a sink unit", count=5),
        fet("MN7", "nfet_01v8", 16, 20, "vbn_mid", "vbn", "vss", "vss",
            "vbn diode, lower half, L40 for flicker", count=5),
        fet("MN8", "nfet_01v8", 0.9, 4, "vbt", "iref", "vss", "vss",
            "0.94 uA, 15 nA per DAC unit"),
        fet("MPT", "pfet_01v8", 1, 8, "vbt", "vbt", "vdd", "vdd",
            "vbt diode, 64 DAC units", count=64),
    ],
)


# ----------------------------------------------------------------------
# amp_input
# ----------------------------------------------------------------------

def degeneration(name, top, side, units=2, length=42.3):
    nodes = [top] + [f"{top}{index}" for index in range(1, units)] + ["vss"]
    return [res(f"{name}{index}", 2.85, length, nodes[index], nodes[index + 1], "vss",
                f"{side}, 5 kohm of 10 kohm, gm R near 2")
            for index in range(units)]


AMP_INPUT = (
    [("vdd", "iopin"), ("vss", "iopin"), ("vbp", "ipin"), ("inp", "ipin"),
     ("inn", "ipin"), ("out1", "opin"), ("load_a", "opin")],
    [
        fet("MP0", "pfet_01v8", 20, 4, "tail", "vbp", "vdd", "vdd",
            "tail, 25 uA in 5 units", count=5),
        fet("MP1", "pfet_01v8_lvt", 200, 4, "out1", "inp", "tail", "tail",
            "800 um2 for A_VT, weak inversion", nf=20),
        fet("MP2", "pfet_01v8_lvt", 200, 4, "load_a", "inn", "tail", "tail",
            "matches MP1, well on the source", nf=20),
        fet("MN1", "nfet_01v8_lvt", 12, 2, "load_a", "load_a", "sa", "vss",
            "lvt mirror diode, VGS low for headroom", count=2),
        fet("MN2", "nfet_01v8_lvt", 12, 2, "out1", "load_a", "sb", "vss",
            "mirror output, 1:1 with MN1", count=2),
    ]
    + degeneration("RA", "sa", "diode side")
    + degeneration("RB", "sb", "output side"),
)


# ----------------------------------------------------------------------
# amp_output
# ----------------------------------------------------------------------

AMP_OUTPUT = (
    [("vdd", "iopin"), ("vss", "iopin"), ("vbp", "ipin"), ("vbn", "ipin"),
     ("out1", "ipin"), ("vout", "opin")],
    [
        fet("M6", "nfet_01v8", 7, 1, "vout", "out1", "vss", "vss",
            "VGS6 sets out1 near load_a", count=8),
        fet("M7", "pfet_01v8", 20, 4, "vout", "vbp", "vdd", "vdd",
            "90 uA, L4 for output gain", count=18),
        cap("CC", 47, 47, "x", "vout",
            "4.4 pF, UGB = gm1/(2 pi Cc)"),
        fet("MB", "pfet_01v8", 20, 0.5, "out1", "vss", "x", "x",
            "common-gate buffer, wide for gm_cb", count=5),
        fet("MS", "pfet_01v8", 80, 16, "x", "vbp", "vdd", "vdd",
            "buffer source, 23 uA, L16 for flicker", count=5),
        fet("MK", "nfet_01v8", 16, 20, "out1", "vbn", "k_mid", "vss",
            "buffer sink, upper half of a unit", count=5),
        fet("ML", "nfet_01v8", 16, 20, "k_mid", "vbn", "vss", "vss",
            "buffer sink, lower half of a unit", count=5),
    ],
)


# ----------------------------------------------------------------------
# trim_dac
# ----------------------------------------------------------------------

def trim_devices():
    devices = []
    for bit in range(6):
        trim, bar, node = f"trim{bit}", f"trimb{bit}", f"unit{bit}"
        devices += [
            fet(f"MI{bit}", "nfet_01v8", 0.42, 0.15, bar, trim, "vss", "vss",
                "bit inverter, minimum size"),
            fet(f"MJ{bit}", "pfet_01v8", 0.84, 0.15, bar, trim, "vdd", "vdd",
                "bit inverter, 2:1 for a mid trip"),
            fet(f"MU{bit}", "pfet_01v8", 1, 8, node, "vbt", "vdd", "vdd",
                f"{2**bit} unit sources, 1/64 of the vbt diode",
                count=2**bit),
            fet(f"MA{bit}", "pfet_01v8", 1, 0.5, "trim_a", trim, node, "vdd",
                "steers to trim_a while the bit is 0"),
            fet(f"MB{bit}", "pfet_01v8", 1, 0.5, "trim_b", bar, node, "vdd",
                "steers to trim_b while the bit is 1"),
        ]
    return devices


TRIM_DAC = (
    [("vdd", "iopin"), ("vss", "iopin"), ("vbt", "ipin")]
    + [(f"trim{bit}", "ipin") for bit in range(6)]
    + [("trim_a", "opin"), ("trim_b", "opin")],
    trim_devices(),
)


# ----------------------------------------------------------------------
# feedback_network
# ----------------------------------------------------------------------

def feedback_devices():
    nodes = ["sense"] + [f"r{index}" for index in range(1, 9)] + ["fb", "ref"]
    devices = []
    for index in range(10):
        reason = ("one of nine units, sense to fb" if index < 9
                  else "one unit, fb to ref, gain 10")
        devices.append(res(f"R{index}", 2.85, 174, nodes[index], nodes[index + 1],
                           "vss", f"{reason}, 20 kohm"))
    return devices


FEEDBACK_NETWORK = (
    [("sense", "iopin"), ("fb", "opin"), ("ref", "iopin"), ("vss", "iopin")],
    feedback_devices(),
)

CELLS = {
    "bias_mirror":      BIAS_MIRROR,
    "amp_input":        AMP_INPUT,
    "amp_output":       AMP_OUTPUT,
    "trim_dac":         TRIM_DAC,
    "feedback_network": FEEDBACK_NETWORK,
}


# ----------------------------------------------------------------------
# Sheet and symbol
# ----------------------------------------------------------------------

HEADER = "v {xschem version=3.4.5 file_version=1.2}\nG {}\n"


def sheet(name, ports, devices):
    lines = [HEADER + "K {}\nV {}\nS {}\nE {}"]
    lines.append(f"T {{{name}  generated by cells/draw.py, edit there}} "
                 "40 -60 0 0 0.4 0.4 {}")

    for index, (port, direction) in enumerate(ports):
        lines.append(f"C {{devices/{direction}.sym}} 80 {-160 - 40 * index} 0 0 "
                     f"{{name=p{index + 1} lab={port}}}")

    label = 0
    columns = 4
    for index, device in enumerate(devices):
        x = 400 + 340 * (index % columns)
        y = -200 - 240 * (index // columns)
        lines.append(f"C {{{device.symbol}}} {x} {y} 0 0 {{name={device.name}\n"
                     f"{device.params}}}")
        for pin, net in device.nets.items():
            dx, dy = PINS[device.kind][pin]
            label += 1
            flip = 1 if dx >= 0 else 0
            lines.append(f"C {{devices/lab_pin.sym}} {x + dx} {y + dy} 0 {flip} "
                         f"{{name=l{label} sig_type=std_logic lab={net}}}")
        lines.append(f"T {{{device.reason}}} {x - 60} {y + 50} 0 0 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


def symbol(name, ports):
    height = 20 * len(ports) + 20
    lines = [HEADER + "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\n"
             "template=\"name=x1\"\n}\nV {}\nS {}\nE {}",
             f"B 4 -60 -10 60 {height - 10} {{}}",
             f"T {{@symname}} -55 {height} 0 0 0.25 0.25 {{}}",
             f"T {{@name}} -55 -30 0 0 0.25 0.25 {{}}"]
    for index, (port, direction) in enumerate(ports):
        y = 20 * index
        pin_dir = {"ipin": "in", "opin": "out", "iopin": "inout"}[direction]
        lines.append(f"B 5 -82.5 {y - 2.5} -77.5 {y + 2.5} "
                     f"{{name={port} dir={pin_dir}}}")
        lines.append(f"L 4 -80 {y} -60 {y} {{}}")
        lines.append(f"T {{{port}}} -55 {y - 6} 0 0 0.2 0.2 {{}}")
    return "\n".join(lines) + "\n"


def main():
    folder = Path(sys.argv[1]) if len(sys.argv) > 1 else HERE
    folder.mkdir(parents=True, exist_ok=True)
    for name, (ports, devices) in CELLS.items():
        (folder / f"{name}.sch").write_text(sheet(name, ports, devices))
        (folder / f"{name}.sym").write_text(symbol(name, ports))
    return 0


if __name__ == "__main__":
    sys.exit(main())
