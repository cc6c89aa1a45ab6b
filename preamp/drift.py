# ----------------------------------------------------------------------
# drift.py  trimmed offset over temperature and supply, the record
# ----------------------------------------------------------------------

import argparse
import re
import sys
from dataclasses import dataclass
from pathlib import Path

from preamp import samples
from preamp.ngspice import NUMBER

LIMIT_MV = 0.3                 # trimmed offset row
SAME_MV  = 1e-3                # one part's untrimmed offset, run to run
LINE     = re.compile(r"^(\w+) = (.*)$")
FOLDER   = re.compile(r"^(\w+?)(?:_sample_(\d+))?$")
TEMP     = re.compile(rf"Doing analysis at TEMP = ({NUMBER})")
LABEL    = re.compile(r"^offset_(\w+)_mv$")
OWN      = ("untrimmed", "trimmed", "reread")


class DriftError(Exception):
    """A drift run that cannot be read or does not hold together."""


def condition_label(temp=None, supply=None):
    """0c or 70c for a temperature, 1v62 for a supply."""
    if (temp is None) == (supply is None):
        raise DriftError("a condition is a temperature or a supply")
    if temp is not None:
        return f"{temp:g}c".replace("-", "m")
    return f"{supply:.2f}".replace(".", "v")


def condition_name(label):
    """The label as a column heading: 0 C, 1.62 V."""
    match = re.fullmatch(r"(m?)(\d+(?:\.\d+)?)c", label)
    if match:
        return f"{'-' if match.group(1) else ''}{match.group(2)} C"
    match = re.fullmatch(r"(\d+)v(\d+)", label)
    if match:
        return f"{match.group(1)}.{match.group(2)} V"
    raise DriftError(f"unknown condition {label!r}")


def place(label):
    return "the trim condition" if label == "trim" else condition_name(label)


def analysis_temperature(text):
    """The one temperature at which ngspice says it ran an analysis."""
    found = {float(value) for value in TEMP.findall(text)}
    if len(found) != 1:
        raise DriftError(f"expected one analysis temperature, found {sorted(found) or 'none'}")
    return found.pop()


# ----------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Part:
    name: str
    code: int
    untrimmed: float           # mV, in the trim run
    reread: float              # mV, untrimmed in a run of its own at the trim condition
    trimmed: float             # mV, at the trim condition
    offsets: dict              # mV at the held code, by condition label

    def worst(self):
        """Largest trimmed offset in magnitude, at the trim condition or any other."""
        values = [self.trimmed, *self.offsets.values()]
        return max(values, key=abs)

    def failures(self, limit=LIMIT_MV):
        found = {"trim": self.trimmed} if abs(self.trimmed) > limit else {}
        found.update({label: value for label, value in self.offsets.items()
                      if abs(value) > limit})
        return found


def part_name(folder):
    match = FOLDER.match(folder)
    if not match:
        raise DriftError(f"{folder} is not a run folder")
    return match.group(2) or match.group(1)


def read_part(log, name):
    """One part's figures from a drift run's command.log."""
    figures = {}
    for line in Path(log).read_text().splitlines():
        match = LINE.match(line.strip())
        if match:
            figure, value = match.groups()
            if not re.fullmatch(NUMBER, value):
                raise DriftError(f"{log}: {figure} is not a number: {value!r}")
            if figure in figures:
                raise DriftError(f"{log} prints {figure} twice")
            figures[figure] = float(value)

    needed = ("trim_code", "offset_untrimmed_mv", "offset_trimmed_mv",
              "untrimmed_reread_mv", "offset_reread_mv")
    missing = [figure for figure in needed if figure not in figures]
    if missing:
        errors = [line for line in Path(log).read_text().splitlines() if "rror" in line]
        raise DriftError(f"{log}: " + (errors[-1] if errors else "no " + ", ".join(missing)))

    offsets = {}
    for figure, value in figures.items():
        match = LABEL.match(figure)
        if match and match.group(1) not in OWN:
            label = match.group(1)
            condition_name(label)      # an unknown label fails
            offsets[label] = value
    if not offsets:
        raise DriftError(f"{log} holds no offset at another condition")

    code = figures["trim_code"]
    if code != int(code):
        raise DriftError(f"{log}: trim code {code} is not a whole number")
    return Part(name, int(code), figures["offset_untrimmed_mv"], figures["untrimmed_reread_mv"],
                figures["offset_trimmed_mv"], offsets)


def read_run(folder):
    """Every part under a drift bench's run folder, such as build/NAME/spec/drift."""
    folder = Path(folder)
    if not folder.is_dir():
        raise DriftError(f"{folder} is not a folder")
    parts = []
    for path in sorted(folder.iterdir()):
        if path.is_dir():
            log = path / "command.log"
            if not log.is_file():
                raise DriftError(f"{log} is missing")
            parts.append(read_part(log, part_name(path.name)))
    if not parts:
        raise DriftError(f"{folder} holds no runs")
    labels = {tuple(part.offsets) for part in parts}
    if len(labels) != 1:
        raise DriftError(f"{folder}: the parts were read at different conditions")
    return parts


# ----------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------

def worst_first(parts):
    return sorted(parts, key=lambda part: abs(part.worst()), reverse=True)


def reread_difference(parts):
    """Largest change of a part's untrimmed offset between its trim and read runs."""
    return max(abs(part.reread - part.untrimmed) for part in parts)


def trim_bench_difference(parts, folder):
    """Largest change of a part's untrimmed offset against the trim bench's own run."""
    found = samples.read_samples(folder)
    differences = []
    for part in parts:
        if not part.name.isdigit():
            raise DriftError(f"part {part.name} is not a mismatch sample")
        figures, reason = found.get(int(part.name), (None, "not in the trim run"))
        if figures is None:
            raise DriftError(f"sample {part.name} of the trim run: {reason}")
        differences.append(abs(figures["offset_untrimmed_mv"] - part.untrimmed))
    return max(differences)


def signed(value):
    """mV to three places with its sign, and no negative zero."""
    return f"{round(value, 3) or 0.0:+.3f}"


def table(parts):
    """The parts worst first, as a reStructuredText table."""
    labels = list(parts[0].offsets)
    headings = (["Part", "Code", "Untrimmed", "Untrimmed", "Trimmed"]
                + [condition_name(label) for label in labels] + ["Worst"])
    second = ["", "", "(trim run)", "(read run)", ""] + [""] * len(labels) + [""]
    rows = [[part.name, str(part.code), signed(part.untrimmed), signed(part.reread),
             signed(part.trimmed)]
            + [signed(part.offsets[label]) for label in labels]
            + [signed(part.worst())]
            for part in worst_first(parts)]
    widths = [max(len(row[column]) for row in [headings, second, *rows])
              for column in range(len(headings))]
    rule = " ".join("=" * width for width in widths)

    def line(cells):
        return " ".join(cell.ljust(width) for cell, width in zip(cells, widths)).rstrip()

    return "\n".join([rule, line(headings), line(second), rule, *map(line, rows), rule])


def summary(parts, limit=LIMIT_MV, trim_run=None):
    if reread_difference(parts) > SAME_MV:
        raise DriftError(f"a part's untrimmed offset moved by {reread_difference(parts):.4f} mV "
                         "between its trim and read runs, so the mismatch draws differ")
    lines = [f"parts = {len(parts)}",
             f"reread_difference_mv = {reread_difference(parts):.6f}"]
    if trim_run is not None:
        difference = trim_bench_difference(parts, trim_run)
        if difference > SAME_MV:
            raise DriftError(f"a part's untrimmed offset differs by {difference:.4f} mV "
                             "from the trim bench's run, so the parts are not the same")
        lines.append(f"trim_bench_difference_mv = {difference:.6f}")

    worst = worst_first(parts)[0]
    failures = [(part, label, value) for part in worst_first(parts)
                for label, value in part.failures(limit).items()]
    lines += [f"worst_part = {worst.name}",
              f"worst_offset_mv = {worst.worst():.6g}",
              f"failures = {len(failures)}"]
    lines += [f"  part {part.name} at {place(label)}: {value:+.3f} mV"
              for part, label, value in failures]
    lines += ["", "Offsets in mV, the code held from the trim run.", "", table(parts)]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m preamp.drift")
    parser.add_argument("folder", help="a drift bench's run folder, such as build/NAME/spec/drift")
    parser.add_argument("--trim", help="the trim bench's run folder over the same samples")
    arguments = parser.parse_args(argv)
    try:
        print(summary(read_run(arguments.folder), trim_run=arguments.trim))
    except (OSError, DriftError, samples.SampleError) as error:
        print(f"Error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
