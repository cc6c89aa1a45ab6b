#!/usr/bin/env python3
# ----------------------------------------------------------------------
# transfer.py  channel offset at every trim code
# ----------------------------------------------------------------------

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from preamp import benches                          # noqa: E402
from preamp.ngspice import Simulator, SpiceError   # noqa: E402
from preamp.trim import TOP_CODE                   # noqa: E402


def main():
    bench = benches.load("trim")
    folder = Path(bench.environment("SIGNOFF_DIR"))
    deck = bench.write_deck(folder)

    try:
        with Simulator(deck, cwd=folder) as simulator:
            channel = bench.Channel(simulator)
            gain = channel.gain()
            offsets = [bench.input_offset(*channel.output(code), gain)
                       for code in range(TOP_CODE + 1)]
    except SpiceError as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1

    lines = ["code,offset_mv"] + [f"{code},{offset * 1e3:.6f}"
                                  for code, offset in enumerate(offsets)]
    (folder / "transfer.csv").write_text("\n".join(lines) + "\n")
    print(f"channel_gain = {gain:.6g}")
    print(f"offset_code0_mv = {offsets[0] * 1e3:.6g}")
    print(f"offset_code63_mv = {offsets[-1] * 1e3:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
