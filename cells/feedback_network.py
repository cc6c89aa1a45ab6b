#!/usr/bin/env python3
# ----------------------------------------------------------------------
# feedback_network.py  writes the feedback divider sheet and symbol
# ----------------------------------------------------------------------

import sys

from sheet import Sheet, res, write

PORTS = [("sense", "iopin"), ("fb", "opin"), ("ref", "iopin"), ("vss", "iopin")]

NODES = ["sense"] + [f"r{index}" for index in range(1, 9)] + ["fb", "ref"]


# ----------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------

def feedback_devices():
    devices = []
    for index in range(10):
        reason = ("one of nine units, sense to fb" if index < 9
                  else "one unit, fb to ref, gain 10")
        devices.append(res(f"R{index}", 2.85, 174, NODES[index], NODES[index + 1],
                           "vss", f"{reason}, 20 kohm"))
    return devices


# ----------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------

CHAIN = 400
BUS   = 320
LEFT  = 160
RIGHT = 840
TOP   = -1400
STEP  = 120


def draw():
    devices = feedback_devices()
    bottom = TOP + STEP * (len(devices) - 1) + 80
    sheet = Sheet("feedback_network", PORTS, 0, bottom + 150)
    pins = [sheet.place(device, CHAIN, TOP + STEP * index)
            for index, device in enumerate(devices)]

    # chain
    sheet.wire("sense", pins[0]["P"], (CHAIN, TOP - 80), (LEFT, TOP - 80))
    sheet.port("sense", LEFT, TOP - 80, flip=True)
    for upper, lower, node in zip(pins, pins[1:], NODES[1:]):
        tap = (CHAIN, (upper["M"][1] + lower["P"][1]) // 2)
        sheet.wire(node, upper["M"], tap, lower["P"])
        if node == "fb":
            sheet.wire(node, tap, (RIGHT, tap[1]))
            sheet.port(node, RIGHT, tap[1])
        else:
            sheet.label(node, *tap, right=True)
    sheet.wire("ref", pins[-1]["M"], (CHAIN, bottom), (RIGHT, bottom))
    sheet.port("ref", RIGHT, bottom)

    # bodies
    for pin in pins:
        sheet.wire("vss", pin["B"], (BUS, pin["B"][1]))
    sheet.wire("vss", (BUS, pins[0]["B"][1]), (BUS, bottom + 80), (LEFT, bottom + 80))
    sheet.port("vss", LEFT, bottom + 80, flip=True)

    # reasons
    for device, pin in zip(devices, pins):
        sheet.text(device.reason, CHAIN + 140, pin["B"][1] - 5)

    sheet.title_block(160, bottom + 240)
    return sheet


if __name__ == "__main__":
    sys.exit(write("feedback_network", draw(), PORTS))
