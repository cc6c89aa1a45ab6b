#!/usr/bin/env python3
# ----------------------------------------------------------------------
# plots.py  runs the benches and writes the datasheet's plots
# ----------------------------------------------------------------------

import argparse
import csv
import json
import os
import subprocess
import sys
from pathlib import Path

import numpy
import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt   # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from preamp import samples, trim_yield   # noqa: E402
from preamp.model import Noise          # noqa: E402

CONFIG  = "plots/plots.toml"
BUILD   = ROOT / "build" / "plots"
DOC     = ROOT / "doc"
CORNERS = ["tt", "ss_hot", "ff_hot"]     # lowest UGB and lowest A0 beside typical
SIZE    = (6.4, 3.6)                     # inches at 100 dpi


def simulate(benches, corners, out, extra=()):
    command = ["signoff", "sim", CONFIG, *benches, "--corner", ",".join(corners),
               "--out", str(out), *extra]
    print("running", " ".join(command), flush=True)
    subprocess.run(command, cwd=ROOT, check=True)
    return out / "spec"


def columns(path, count):
    """wrdata pairs, x then y for each vector, as lists of floats."""
    rows = [[float(value) for value in line.split()]
            for line in Path(path).read_text().splitlines() if line.strip()]
    if not rows or any(len(row) != 2 * count for row in rows):
        raise SystemExit(f"{path} does not hold {count} wrdata vectors")
    x = [row[0] for row in rows]
    return x, *([row[2 * index + 1] for row in rows] for index in range(count))


def save(figure, name):
    path = DOC / name
    figure.tight_layout()
    figure.savefig(path, dpi=100)
    plt.close(figure)
    print(f"wrote {path.relative_to(ROOT)}")


# ----------------------------------------------------------------------
# Plots
# ----------------------------------------------------------------------

def open_loop(spec):
    figure, (gain, phase) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.8))
    for corner in CORNERS:
        hertz, decibels, radians = columns(spec / "openloop" / corner / "openloop_curve.txt", 2)
        gain.semilogx(hertz, decibels, label=corner)
        phase.semilogx(hertz, numpy.degrees(numpy.unwrap(radians)), label=corner)
    gain.axhline(0, color="grey", linewidth=0.5)
    gain.set_ylabel("gain (dB)")
    gain.legend(fontsize=8)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    for axis in (gain, phase):
        axis.grid(True, which="both", linewidth=0.3)
    figure.suptitle("Open-loop response, network and 10 pF load (openloop bench)", fontsize=9)
    save(figure, "openloop.png")


def noise(spec, model):
    hertz, density = columns(spec / "noise" / "tt" / "noise_curve.txt", 1)
    figure, axis = plt.subplots(figsize=SIZE)
    axis.loglog(hertz, [value * 1e9 for value in density], label="channel, .noise at tt")
    fitted = Noise(**json.loads(Path(model).read_text())["noise"])
    axis.loglog(hertz, [fitted.density(f) ** 0.5 * 1e9 for f in hertz], "--",
                label="model, flicker plus white")
    axis.axvspan(0.5, 150, color="grey", alpha=0.1)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("input noise (nV/rtHz)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(fontsize=8)
    save(figure, "noise.png")


def settling(spec):
    seconds, vout, plate = columns(spec / "channel" / "tt" / "channel_curve.txt", 2)
    window = [index for index, time in enumerate(seconds) if 68e-6 <= time <= 76e-6]
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot([seconds[index] * 1e6 for index in window], [vout[index] for index in window],
              label="vout")
    axis.plot([seconds[index] * 1e6 for index in window], [plate[index] for index in window],
              label="sampling plate")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("voltage (V)")
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=8)
    axis.set_title("Switch closes at 70 us onto a plate at 0.2 V (channel bench, tt)", fontsize=9)
    save(figure, "settling.png")


def transfer(spec):
    with open(spec / "transfer" / "tt" / "transfer.csv") as handle:
        rows = list(csv.DictReader(handle))
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot([int(row["code"]) for row in rows], [float(row["offset_mv"]) for row in rows],
              ".-", markersize=3)
    axis.axhline(0, color="grey", linewidth=0.5)
    axis.set_xlabel("trim code")
    axis.set_ylabel("input offset (mV)")
    axis.grid(True, linewidth=0.3)
    axis.set_title("Trim transfer on the channel, tt, no mismatch", fontsize=9)
    save(figure, "trim_transfer.png")


def histogram(mismatch, model, parts):
    found = samples.read_samples(mismatch / "trim")
    good = [figures for figures, _ in found.values() if figures]
    offsets, dac = trim_yield.load(model)
    drawn = trim_yield.draw_parts(offsets, dac, parts, seed=1)

    figure, (before, after) = plt.subplots(1, 2, figsize=SIZE)
    before.hist([part.untrimmed * 1e3 for part in drawn], bins=60, density=True,
                alpha=0.5, label=f"model, {parts} parts")
    before.hist([figures["offset_untrimmed_mv"] for figures in good], bins=20, density=True,
                alpha=0.5, label=f"transistors, {len(good)} seeds")
    after.hist([part.trimmed * 1e3 for part in drawn if part.code >= 0], bins=60, density=True,
               alpha=0.5, label="model")
    after.hist([figures["offset_trimmed_mv"] for figures in good], bins=20, density=True,
               alpha=0.5, label="transistors")
    before.set_xlabel("offset before trim (mV)")
    after.set_xlabel("offset after trim (mV)")
    after.axvspan(-0.3, 0.3, color="grey", alpha=0.1)
    for axis in (before, after):
        axis.legend(fontsize=7)
        axis.set_yticks([])
    save(figure, "offset_histogram.png")


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 plots/plots.py")
    parser.add_argument("--samples", type=int, default=200, help="mismatch seeds on transistors")
    parser.add_argument("--parts", type=int, default=10000, help="modelled parts")
    parser.add_argument("-j", "--jobs", type=int, default=4)
    arguments = parser.parse_args(argv)
    jobs = ["-j", str(arguments.jobs)]

    loop = simulate(["openloop"], CORNERS, BUILD / "openloop", jobs)
    typical = simulate(["noise", "channel", "transfer", "model"], ["tt"], BUILD / "typical", jobs)
    mismatch = simulate(["trim"], ["tt"], BUILD / "mismatch",
                        jobs + ["--samples", str(arguments.samples)])
    model = typical / "model" / "tt" / "model.json"

    open_loop(loop)
    noise(typical, model)
    settling(typical)
    transfer(typical)
    histogram(mismatch, model, arguments.parts)

    # layouts, through the Python that has KLayout's module
    python = os.environ.get("PYTHON_EXE", "python3")
    subprocess.run([python, str(ROOT / "layout" / "pictures.py")], cwd=ROOT, check=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
