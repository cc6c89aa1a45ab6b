# ----------------------------------------------------------------------
# trim_yield.py  trim yield of modelled parts
# ----------------------------------------------------------------------

import argparse
import json
import math
import random
import sys
from dataclasses import dataclass
from pathlib import Path

from preamp.model import Dac, ModelError, OffsetSources, trimmed
from preamp.trim import TrimError

LIMIT = 0.3e-3                 # V, trimmed offset row
BIN   = 0.02e-3                # V, histogram bin


@dataclass(frozen=True)
class Part:
    untrimmed: float           # V
    trimmed: float             # V, nan where the trim failed
    code: int                  # -1 where the trim failed


def load(path):
    """Offset sources and DAC from a model run's model.json."""
    try:
        parameters = json.loads(Path(path).read_text())
        return OffsetSources(**parameters["offsets"]), Dac(**parameters["dac"])
    except (KeyError, TypeError, json.JSONDecodeError) as error:
        raise ModelError(f"{path} is not a model run's parameters: {error}") from None


def draw_parts(offsets, dac, count, seed):
    """Untrimmed offsets from the model's mean and sigma, each trimmed on its own DAC."""
    rng = random.Random(seed)
    parts = []
    for _ in range(count):
        untrimmed = rng.gauss(offsets.mean(), offsets.sigma())
        bits = dac.draw(rng)
        try:
            result = trimmed(untrimmed, bits, dac.gm1)
        except TrimError:
            parts.append(Part(untrimmed, math.nan, -1))
            continue
        parts.append(Part(untrimmed, result.offset, result.code))
    return parts


def histogram(values, width=BIN):
    """Counts per bin, keyed by the bin's lower edge in V."""
    counts = {}
    for value in values:
        edge = math.floor(value / width) * width
        counts[edge] = counts.get(edge, 0) + 1
    return dict(sorted(counts.items()))


def summary(parts, limit=LIMIT):
    if not parts:
        raise ModelError("no parts were drawn")
    failed = [part for part in parts if part.code < 0]
    held = [part for part in parts if part.code >= 0 and abs(part.trimmed) <= limit]
    trims = [part.trimmed for part in parts if part.code >= 0]
    worst = max((abs(value) for value in trims), default=math.nan)
    untrimmed = [part.untrimmed for part in parts]
    mean = sum(untrimmed) / len(untrimmed)
    sigma = math.sqrt(sum((value - mean)**2 for value in untrimmed) / (len(untrimmed) - 1))
    return {
        "parts":               len(parts),
        "untrimmed_mean_mv":   mean * 1e3,
        "untrimmed_sigma_mv":  sigma * 1e3,
        "range_failures":      len(failed),
        "within_limit":        len(held),
        "yield_pct":           100 * len(held) / len(parts),
        "trimmed_min_mv":      min(trims, default=math.nan) * 1e3,
        "trimmed_max_mv":      max(trims, default=math.nan) * 1e3,
        "worst_trimmed_mv":    worst * 1e3,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m preamp.trim_yield")
    parser.add_argument("model", help="model.json of a model bench run")
    parser.add_argument("--parts", type=int, default=10000)
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--histogram", help="CSV of both histograms")
    arguments = parser.parse_args(argv)

    try:
        offsets, dac = load(arguments.model)
        parts = draw_parts(offsets, dac, arguments.parts, arguments.seed)
        figures = summary(parts)
    except (OSError, ModelError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1

    print(f"model offset mean {offsets.mean() * 1e3:.4f} mV, sigma {offsets.sigma() * 1e3:.4f} mV, "
          f"DAC step {dac.lsb() * 1e3:.4f} mV, unit sigma {dac.unit_sigma * 100:.2f} %")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")

    if arguments.histogram:
        lines = ["set,bin_mv,count"]
        for label, values in (("untrimmed", [part.untrimmed for part in parts]),
                              ("trimmed", [part.trimmed for part in parts if part.code >= 0])):
            lines += [f"{label},{edge * 1e3:.4f},{count}"
                      for edge, count in histogram(values).items()]
        Path(arguments.histogram).write_text("\n".join(lines) + "\n")
        print(f"histogram written to {arguments.histogram}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
