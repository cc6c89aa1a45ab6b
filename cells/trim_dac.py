#!/usr/bin/env python3
# ----------------------------------------------------------------------
# trim_dac.py  writes the trim DAC sheet and symbol
# ----------------------------------------------------------------------

import sys

from sheet import Sheet, fet, write

BITS = 6

PORTS = ([("vdd", "iopin"), ("vss", "iopin"), ("vbt", "ipin")]
         + [(f"trim{bit}", "ipin") for bit in range(BITS)]
         + [("trim_a", "opin"), ("trim_b", "opin")])


# ----------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------

def bit_devices(bit):
    trim, bar, node = f"trim{bit}", f"trimb{bit}", f"unit{bit}"
    return {
        "MI": fet(f"MI{bit}", "nfet_01v8", 0.42, 0.15, bar, trim, "vss", "vss",
                  "bit inverter, minimum size"),
        "MJ": fet(f"MJ{bit}", "pfet_01v8", 0.84, 0.15, bar, trim, "vdd", "vdd",
                  "bit inverter, 2:1 for a mid trip"),
        "MU": fet(f"MU{bit}", "pfet_01v8", 1, 8, node, "vbt", "vdd", "vdd",
                  f"{2**bit} unit sources, 1/64 of the vbt diode",
                  count=2**bit),
        "MA": fet(f"MA{bit}", "pfet_01v8", 1, 0.5, "trim_a", trim, node, "vdd",
                  "steers to trim_a while the bit is 0"),
        "MB": fet(f"MB{bit}", "pfet_01v8", 1, 0.5, "trim_b", bar, node, "vdd",
                  "steers to trim_b while the bit is 1"),
    }


# ----------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------

PITCH  = 920
LEFT   = 200
RIGHT  = LEFT + (BITS - 1) * PITCH + 760

VDD    = -1180
VBT    = -1100
UNIT   = -900
SWITCH = -780
TRIM_A = -600
TRIM_B = -560
VSS    = -240


def trim_row(bit):
    return -500 + 40 * bit


def draw_bit(sheet, bit):
    x = LEFT + bit * PITCH
    devices = bit_devices(bit)
    trim, bar, node = f"trim{bit}", f"trimb{bit}", f"unit{bit}"

    # placed in netlist order
    mi = sheet.place(devices["MI"], x + 360, SWITCH + 100)
    mj = sheet.place(devices["MJ"], x + 360, SWITCH - 60)
    mu = sheet.place(devices["MU"], x + 340, UNIT - 120)
    ma = sheet.place(devices["MA"], x + 160, SWITCH, flip=True)
    mb = sheet.place(devices["MB"], x + 540, SWITCH)

    # unit source
    sheet.wire("vdd", mu["S"], (mu["S"][0], VDD))
    sheet.wire("vdd", mu["B"], (x + 440, mu["B"][1]), (x + 440, VDD))
    sheet.wire("vbt", mu["G"], (x + 300, mu["G"][1]), (x + 300, VBT))
    sheet.text(devices["MU"].reason, x + 285, mu["G"][1] - 10, right=True)

    # steering switches
    sheet.wire(node, mu["D"], (mu["D"][0], UNIT))
    sheet.wire(node, (ma["S"][0], UNIT), (mb["S"][0], UNIT))
    sheet.wire(node, (ma["S"][0], UNIT), ma["S"])
    sheet.wire(node, (mb["S"][0], UNIT), mb["S"])
    sheet.wire_label(node, x + 260, UNIT)
    sheet.wire("trim_a", ma["D"], (ma["D"][0], TRIM_A))
    sheet.wire("trim_b", mb["D"], (mb["D"][0], TRIM_B))
    sheet.wire("vdd", ma["B"], (x + 60, SWITCH))
    sheet.label("vdd", x + 60, SWITCH)
    sheet.wire("vdd", mb["B"], (x + 640, SWITCH))
    sheet.label("vdd", x + 640, SWITCH, right=True)
    sheet.text(devices["MA"].reason, x + 130, SWITCH + 45, right=True)
    sheet.text(devices["MB"].reason, x + 570, SWITCH + 45)

    # bit inverter
    sheet.wire(trim, mj["G"], (mj["G"][0], SWITCH), mi["G"])
    sheet.wire(trim, ma["G"], (mj["G"][0], SWITCH))
    sheet.wire(trim, mi["G"], (mi["G"][0], trim_row(bit)))
    sheet.wire(bar, mj["D"], (mj["D"][0], SWITCH), mi["D"])
    sheet.wire(bar, (mj["D"][0], SWITCH), mb["G"])
    sheet.wire_label(bar, *mb["G"])
    sheet.wire("vdd", mj["S"], (x + 480, mj["S"][1]), (x + 480, mj["B"][1]), mj["B"])
    sheet.label("vdd", x + 480, mj["S"][1], right=True)
    sheet.wire("vss", mi["B"], (x + 480, mi["B"][1]), (x + 480, mi["S"][1] + 20),
               (mi["S"][0], mi["S"][1] + 20))
    sheet.wire("vss", mi["S"], (mi["S"][0], VSS))
    sheet.text(devices["MJ"].reason, x + 320, mj["G"][1] - 5, right=True)
    sheet.text(devices["MI"].reason, x + 320, mi["G"][1] - 5, right=True)


def draw():
    sheet = Sheet("trim_dac", PORTS, 0, VSS + 70)

    # supplies and inputs
    sheet.port("vdd", 0, VDD, flip=True)
    sheet.port("vss", 0, VSS, flip=True)
    sheet.port("vbt", 0, VBT)
    sheet.wire("vdd", (0, VDD), (LEFT + (BITS - 1) * PITCH + 440, VDD))
    sheet.wire("vss", (0, VSS), (LEFT + (BITS - 1) * PITCH + 380, VSS))
    sheet.wire("vbt", (0, VBT), (LEFT + (BITS - 1) * PITCH + 300, VBT))
    for bit in range(BITS):
        sheet.port(f"trim{bit}", 0, trim_row(bit))
        sheet.wire(f"trim{bit}", (0, trim_row(bit)), (LEFT + bit * PITCH + 340, trim_row(bit)))

    # outputs
    sheet.port("trim_a", RIGHT, TRIM_A)
    sheet.port("trim_b", RIGHT, TRIM_B)
    sheet.wire("trim_a", (LEFT + 140, TRIM_A), (RIGHT, TRIM_A))
    sheet.wire("trim_b", (LEFT + 560, TRIM_B), (RIGHT, TRIM_B))

    for bit in range(BITS):
        draw_bit(sheet, bit)

    sheet.title_block(160, VSS + 160)
    return sheet


if __name__ == "__main__":
    sys.exit(write("trim_dac", draw(), PORTS))
