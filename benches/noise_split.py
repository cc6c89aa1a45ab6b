#!/usr/bin/env python3
# ----------------------------------------------------------------------
# noise_split.py  input noise of amp_input against the rest
# ----------------------------------------------------------------------

import os
import re
import sys
from collections import defaultdict
from pathlib import Path

import numpy as np

RAW       = "noise_split.raw"
TABLE     = "noise_sources.txt"
GROUP     = "xdut.xamp.xinput."    # pair, tail and mirror
TOP       = 150.0                  # Hz, upper band edge
TOLERANCE = 0.005                  # share of the total the groups may miss


class SplitError(Exception):
    """A raw file that is missing, garbled or does not add up."""


# ----------------------------------------------------------------------
# Raw file
# ----------------------------------------------------------------------

def read_raw(path):
    """Names and values (points by variables) of a binary real raw file."""
    path = Path(path)
    if not path.is_file():
        raise SplitError(f"{path} is missing")
    data = path.read_bytes()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise SplitError(f"{path} is not a binary raw file")
    header = data[:marker].decode("ascii", errors="replace")

    flags = re.search(r"^Flags:\s*(.+)$", header, re.MULTILINE)
    variables = re.search(r"^No\. Variables:\s*(\d+)\s*$", header, re.MULTILINE)
    points = re.search(r"^No\. Points:\s*(\d+)\s*$", header, re.MULTILINE)
    if not (flags and variables and points) or "Variables:\n" not in header:
        raise SplitError(f"{path} has no complete header")
    if "complex" in flags.group(1):
        raise SplitError(f"{path} holds complex data, a noise spectrum is real")
    count, length = int(variables.group(1)), int(points.group(1))

    listing = header.split("\nVariables:\n", 1)[-1].splitlines()
    names = []
    for number, line in enumerate(listing[:count]):
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(number):
            raise SplitError(f"{path}: unreadable variable line {line!r}")
        names.append(fields[1])
    if len(names) != count or len(set(names)) != count:
        raise SplitError(f"{path} lists {len(names)} distinct variables, its header says {count}")

    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * length:
        raise SplitError(f"{path} holds {len(body)} bytes of data, {8 * count * length} expected")
    values = np.frombuffer(body, dtype="<f8").reshape(length, count)
    if not np.all(np.isfinite(values)):
        raise SplitError(f"{path} holds values that are not finite")
    return names, values


# ----------------------------------------------------------------------
# Band integral
# ----------------------------------------------------------------------

def band_power(hertz, density, top=TOP):
    """Trapezoids from the first point to top, the density interpolated there."""
    if len(hertz) < 2 or np.any(np.diff(hertz) <= 0):
        raise SplitError("the frequencies do not rise")
    if hertz[0] >= top or hertz[-1] < top:
        raise SplitError(f"the sweep {hertz[0]:g} to {hertz[-1]:g} Hz does not span {top:g} Hz")
    inside = hertz <= top
    grid = np.append(hertz[inside], top)
    curve = np.append(density[inside], np.interp(top, hertz, density))
    return float(np.sum((curve[1:] + curve[:-1]) / 2 * np.diff(grid)))


# ----------------------------------------------------------------------
# Sources
# ----------------------------------------------------------------------

def device_totals(names):
    """Each device's total density; its parts (.1overf, _thermal) are left out."""
    sources = [name for name in names
               if re.match(r"onoise[._]", name) and name != "onoise_spectrum"]
    found = set(sources)
    totals = []
    for name in sources:
        parts = re.finditer(r"[._]", name[len("onoise_"):])
        cuts = [len("onoise_") + part.start() for part in parts]
        if not any(name[:cut] in found for cut in cuts):
            totals.append(name)
    return totals


def instance_path(name):
    """The instance path of a source, xdut.xamp.xinput.x3.msky130... and so on."""
    device = re.sub(r"^onoise[._]", "", name)
    flattened = re.match(r"^[a-z]\.(x.*)$", device)
    return flattened.group(1) if flattened else device


def bank(path):
    """Instance for the table, units of one bus together."""
    parts = path.split(".")
    named = [index for index, part in enumerate(parts) if part.startswith("x")]
    kept = parts[:named[-1] + 1] if named else parts
    return re.sub(r"\[\d+\]", "", ".".join(kept))


def split(names, values):
    """Band power of amp_input, of the rest and of each bank, input-referred."""
    column = {name: index for index, name in enumerate(names)}
    for needed in ("frequency", "inoise_spectrum", "onoise_spectrum"):
        if needed not in column:
            raise SplitError(f"no {needed} vector")
    hertz = values[:, column["frequency"]]
    inoise = values[:, column["inoise_spectrum"]]
    onoise = values[:, column["onoise_spectrum"]]
    if np.any(onoise <= 0):
        raise SplitError("the output noise is not positive at every point")
    gain = (inoise / onoise) ** 2

    totals = device_totals(names)
    if not totals:
        raise SplitError("no noise source vectors, run noise with a summary count of 1")
    inside = outside = 0.0
    banks = defaultdict(float)
    for name in totals:
        path = instance_path(name)
        power = band_power(hertz, values[:, column[name]] ** 2 * gain)
        banks[bank(path)] += power
        if path.startswith(GROUP):
            inside += power
        else:
            outside += power

    total = band_power(hertz, inoise ** 2)
    if inside <= 0 or outside <= 0:
        raise SplitError(f"a group is empty ({GROUP}* {inside:.3e}, the rest {outside:.3e} V2)")
    if abs(inside + outside - total) > TOLERANCE * total:
        raise SplitError(f"the groups sum to {inside + outside:.4e} V2, the total is {total:.4e} V2")
    return inside, outside, total, dict(banks)


def table(banks, total):
    lines = [f"{'source':48s} {'uVrms':>8s} {'share':>7s}"]
    for name, power in sorted(banks.items(), key=lambda item: -item[1]):
        lines.append(f"{name:48s} {np.sqrt(power) * 1e6:8.4f} {power / total:7.2%}")
    return "\n".join(lines) + "\n"


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        path = Path(argv[0])
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("Error: $SIGNOFF_DIR is not set and no raw file was given")
            return 1
        path = Path(folder) / RAW
    try:
        inside, outside, total, banks = split(*read_raw(path))
    except SplitError as error:
        print(f"Error: {error}")
        return 1

    (path.parent / TABLE).write_text(table(banks, total))
    print(f"noise_pair_mirror_uvrms = {np.sqrt(inside) * 1e6:.6g}")
    print(f"noise_rest_uvrms = {np.sqrt(outside) * 1e6:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
