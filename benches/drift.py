#!/usr/bin/env python3
# ----------------------------------------------------------------------
# drift.py  trimmed offset read over temperature and supply
# ----------------------------------------------------------------------

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from preamp import benches                                   # noqa: E402
from preamp.drift import (DriftError, analysis_temperature,  # noqa: E402
                          condition_label)
from preamp.ngspice import Simulator, SpiceError             # noqa: E402
from preamp.trim import MIDSCALE, TrimError, trim            # noqa: E402

TEMPERATURES = (0.0, 70.0)     # C, read at the trim supply
SUPPLIES     = (1.62, 1.98)    # V, read at the trim temperature

def conditions(temp, supply):
    """Read conditions after the trim: (label, temp, supply), trim condition first."""
    found = [("reread", temp, supply)]
    found += [(condition_label(temp=value), value, supply)
              for value in TEMPERATURES if value != temp]
    found += [(condition_label(supply=value), temp, value)
              for value in SUPPLIES if value != supply]
    return found


def check_temperature(simulator, temp):
    """Stops unless ngspice reports the deck's temperature for an operating point."""
    reported = analysis_temperature(simulator.run(["op"]))
    if abs(reported - temp) > 1e-6:
        raise DriftError(f"ngspice ran at {reported:g} C, the deck asks for {temp:g} C")


def read_part(trim_bench, simulator, code):
    """Gain, untrimmed offset and offset at a held code, all in V."""
    channel = trim_bench.Channel(simulator)
    gain = channel.gain()

    def offset(at):
        return trim_bench.input_offset(*channel.output(at), gain)

    untrimmed = (offset(MIDSCALE - 1) + offset(MIDSCALE)) / 2
    return gain, untrimmed, offset(code)


def main():
    trim_bench = benches.load("trim")
    folder = trim_bench.environment("SIGNOFF_DIR")
    header = trim_bench.environment("SIGNOFF_HEADER")
    netlist = trim_bench.environment("SIGNOFF_NETLIST")
    temp = float(trim_bench.environment("SIGNOFF_TEMP"))
    supply = float(trim_bench.environment("SIGNOFF_VDD"))

    try:
        # trim at the corner's own temperature and supply
        deck = trim_bench.write_deck(folder, "trim", temp, supply, header, netlist)
        with Simulator(deck, cwd=folder) as simulator:
            check_temperature(simulator, temp)
            channel = trim_bench.Channel(simulator)
            gain = channel.gain()
            result = trim(lambda code: trim_bench.input_offset(*channel.output(code), gain),
                          falling=True)
        print(f"trim_code = {result.code}")
        print(f"channel_gain = {gain:.6g}")
        print(f"offset_untrimmed_mv = {result.untrimmed * 1e3:.6g}")
        print(f"offset_trimmed_mv = {result.offset * 1e3:.6g}")

        # the code held, each condition in a run of its own
        for label, read_temp, read_supply in conditions(temp, supply):
            deck = trim_bench.write_deck(folder, label, read_temp, read_supply,
                                         header, netlist)
            with Simulator(deck, cwd=folder) as simulator:
                check_temperature(simulator, read_temp)
                gain, untrimmed, held = read_part(trim_bench, simulator, result.code)
            print(f"gain_{label} = {gain:.6g}")
            print(f"untrimmed_{label}_mv = {untrimmed * 1e3:.6g}")
            print(f"offset_{label}_mv = {held * 1e3:.6g}")
    except (SpiceError, TrimError, DriftError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
