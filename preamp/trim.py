# ----------------------------------------------------------------------
# trim.py  offset trim search for the 6-bit DAC
# ----------------------------------------------------------------------

import math
import numbers
from dataclasses import dataclass

BITS     = 6
TOP_CODE = 2**BITS - 1         # 63
MIDSCALE = 2**(BITS - 1)       # 32, the complement of 31


class TrimError(Exception):
    """A reading or a DAC that the trim cannot use."""


@dataclass(frozen=True)
class TrimResult:
    code: int                  # trim5 (MSB) .. trim0
    offset: float              # input-referred, V, at code
    untrimmed: float           # V, mean of codes 31 and 32
    offset_to_range: float     # untrimmed / half-range


def checked(code, value):
    if value is None:
        raise TrimError(f"no reading at code {code}")
    if isinstance(value, bool) or not isinstance(value, numbers.Real):
        raise TrimError(f"reading at code {code} is not a number: {value!r}")
    value = float(value)
    if not math.isfinite(value):
        raise TrimError(f"reading at code {code} is {value}")
    return value


def trim(read_offset, falling=True):
    """Find the code whose input-referred offset is closest to zero.

    read_offset(code) returns the input offset in volts at that code.
    falling is True where a higher code lowers the offset.
    """
    readings = {}

    def offset(code):
        if code not in readings:
            readings[code] = checked(code, read_offset(code))
        return readings[code]

    # On a falling DAC a positive offset is corrected by more code, and on
    # a rising one a negative offset is.
    sign = 1 if falling else -1

    def wants_more(value):
        return sign * value > 0

    # Range
    low, high = sign * offset(0), sign * offset(TOP_CODE)
    if not (low >= 0 >= high and low > high):
        direction = "falling" if falling else "rising"
        raise TrimError(f"trim range does not reach zero on a {direction} DAC: "
                        f"{offset(0) * 1e3:+.4f} mV at code 0, "
                        f"{offset(TOP_CODE) * 1e3:+.4f} mV at code {TOP_CODE}")
    half_range = (low - high) / 2
    untrimmed = (offset(MIDSCALE - 1) + offset(MIDSCALE)) / 2

    # Sign search, MSB first
    code = 0
    for bit in reversed(range(BITS)):
        trial = code | 1 << bit
        if wants_more(offset(trial)):
            code = trial

    # Bracket compare
    # code + 1 was the last trial that was cleared, so both sides of the
    # crossing are already read. It never passes 63, because the range
    # check leaves code 63 on the side that wants less.
    best = min(code, code + 1, key=lambda candidate: abs(offset(candidate)))

    return TrimResult(best, offset(best), untrimmed, untrimmed / half_range)
