# ----------------------------------------------------------------------
# samples.py  mismatch samples of a trim run
# ----------------------------------------------------------------------

import argparse
import math
import re
import statistics
import sys
from pathlib import Path

from preamp.ngspice import NUMBER

FIGURES = ("channel_gain", "offset_untrimmed_mv", "offset_trimmed_mv",
           "offset_to_range", "trim_code")
LIMIT_MV = 0.3
FOLDER = re.compile(r"^\w+_sample_(\d+)$")
LINE = re.compile(rf"^(\w+) = ({NUMBER})$")


class SampleError(Exception):
    """A run folder that cannot be read."""


def read_sample(log):
    """The trim figures of one sample, or None with the reason it failed."""
    figures = {}
    for line in Path(log).read_text().splitlines():
        match = LINE.match(line.strip())
        if match and match.group(1) in FIGURES:
            figures[match.group(1)] = float(match.group(2))
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        errors = [line for line in Path(log).read_text().splitlines() if "rror" in line]
        return None, (errors[-1] if errors else "no " + ", ".join(missing))
    return figures, ""


def read_samples(folder):
    """Figures of every sample under a bench's run folder, by sample number."""
    folder = Path(folder)
    found = {}
    for path in sorted(folder.iterdir()) if folder.is_dir() else []:
        match = FOLDER.match(path.name)
        if match:
            log = path / "command.log"
            if not log.is_file():
                raise SampleError(f"{log} is missing")
            found[int(match.group(1))] = read_sample(log)
    if not found:
        raise SampleError(f"{folder} holds no sample folders")
    return dict(sorted(found.items()))


def summary(samples, limit_mv=LIMIT_MV):
    good = {number: figures for number, (figures, _) in samples.items() if figures}
    failed = {number: reason for number, (figures, reason) in samples.items() if not figures}
    if len(good) < 2:
        raise SampleError(f"{len(good)} samples gave figures, at least 2 are needed")

    def column(name):
        return [figures[name] for figures in good.values()]

    untrimmed, trimmed = column("offset_untrimmed_mv"), column("offset_trimmed_mv")
    gains, ranges = column("channel_gain"), column("offset_to_range")
    outside = {number: figures["offset_trimmed_mv"] for number, figures in good.items()
               if abs(figures["offset_trimmed_mv"]) > limit_mv}
    return {
        "samples":            len(samples),
        "failed":             failed,
        "untrimmed_mean_mv":  statistics.fmean(untrimmed),
        "untrimmed_sigma_mv": statistics.stdev(untrimmed),
        "trimmed_min_mv":     min(trimmed),
        "trimmed_max_mv":     max(trimmed),
        "outside_limit":      outside,
        "range_3sigma":       max(abs(statistics.fmean(ranges) + sign * 3 * statistics.stdev(ranges))
                                  for sign in (-1, 1)),
        "gain_mean":          statistics.fmean(gains),
        "gain_3sigma_low":    statistics.fmean(gains) - 3 * statistics.stdev(gains),
        "gain_3sigma_high":   statistics.fmean(gains) + 3 * statistics.stdev(gains),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m preamp.samples")
    parser.add_argument("folder", help="a trim bench's run folder, such as build/NAME/spec/trim")
    arguments = parser.parse_args(argv)
    try:
        figures = summary(read_samples(arguments.folder))
    except (OSError, SampleError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        if isinstance(value, dict):
            print(f"{name} = {len(value)}")
            for number, detail in value.items():
                print(f"  sample {number}: {detail}")
        else:
            print(f"{name} = {value:.6g}")
    held = figures["samples"] - len(figures["failed"]) - len(figures["outside_limit"])
    print(f"yield_pct = {100 * held / figures['samples']:.6g}")
    return 0 if math.isfinite(figures["untrimmed_sigma_mv"]) else 1


if __name__ == "__main__":
    sys.exit(main())
