#!/usr/bin/env python3
# ----------------------------------------------------------------------
# output_range.py  linear output range per corner, and its plot
# ----------------------------------------------------------------------

import argparse
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt   # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from preamp.ngspice import SpiceError, read_value   # noqa: E402

SIGNOFF   = ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"]
CROSSINGS = ["ff_1v62_hot_low", "ss_1v62_cold_low", "ff_1v98_cold_high",
             "fs_1v62_hot_high", "fs_1v98_hot_low", "fs_1v98_cold_low",
             "sf_1v62_hot_high", "sf_1v98_hot_low", "sf_1v98_cold_low"]
CORNERS   = SIGNOFF + CROSSINGS
SIZE      = (6.4, 4.2)             # inches at 100 dpi


def ends(folder):
    """Gain at ref and the two ends of the range from one corner's run.log."""
    text = (Path(folder) / "run.log").read_text()
    return tuple(read_value(text, name) for name in ("gain_at_ref", "output_low_v", "output_high_v"))


def curve(folder):
    """vout and the incremental gain from the sweep's wrdata file."""
    rows = [[float(value) for value in line.split()]
            for line in (Path(folder) / "output_range_curve.txt").read_text().splitlines()
            if line.strip()]
    if not rows or any(len(row) != 4 for row in rows):
        raise SpiceError(f"{folder} holds no sweep of vout and gain")
    return [row[1] for row in rows], [row[3] for row in rows]


def worst(found):
    """Corners of the highest low end and of the lowest high end."""
    low = max(found, key=lambda corner: found[corner][0][1])
    high = min(found, key=lambda corner: found[corner][0][2])
    return low, high


def plot(found, path):
    low, high = worst(found)
    figure, axis = plt.subplots(figsize=SIZE)
    for corner, ((gain, _, _), (vout, slope)) in found.items():
        change = [100 * (value / gain - 1) for value in slope]
        if corner in SIGNOFF:
            axis.plot(vout, change, linewidth=1.2, label=corner)
        elif corner in (low, high):
            axis.plot(vout, change, linewidth=1.2, linestyle="--", label=f"{corner} (crossing)")
        else:
            axis.plot(vout, change, color="grey", linewidth=0.6, linestyle="--")

    # one legend entry stands for the crossings left unlabelled
    axis.plot([], [], color="grey", linewidth=0.6, linestyle="--", label="other crossings")
    axis.axhline(-1, color="black", linewidth=0.8, linestyle=":")
    axis.axhline(1, color="black", linewidth=0.8, linestyle=":")
    axis.set_ylim(-3, 1.5)
    axis.set_xlim(0, 2)
    axis.set_xlabel("vout (V)")
    axis.set_ylabel("gain change from ref (%)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, ncol=2, loc="lower center")
    axis.set_title("Incremental gain over the output swing, code 32 (output_range check)",
                   fontsize=9)
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 plots/output_range.py")
    parser.add_argument("folder", help="the bench's run folder, such as build/NAME/spec/output_range")
    parser.add_argument("--plot", help="PNG to write")
    arguments = parser.parse_args(argv)
    folder = Path(arguments.folder)

    try:
        found = {corner: (ends(folder / corner), curve(folder / corner)) for corner in CORNERS}
    except (OSError, SpiceError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1

    print(f"{'corner':18} {'gain at ref':>12} {'low (V)':>8} {'high (V)':>9}")
    for corner, ((gain, low, high), _) in found.items():
        print(f"{corner:18} {gain:12.4f} {low:8.3f} {high:9.3f}")
    low, high = worst(found)
    print(f"highest low end  {found[low][0][1]:.3f} V at {low}")
    print(f"lowest high end  {found[high][0][2]:.3f} V at {high}")

    if arguments.plot:
        plot(found, arguments.plot)
        print(f"wrote {arguments.plot}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
