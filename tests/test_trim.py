# ----------------------------------------------------------------------
# test_trim.py  unit tests of the offset trim search
# ----------------------------------------------------------------------

import math

import pytest

from preamp.trim import TrimError, trim

LSB = 0.25e-3                  # V input-referred per code


def linear_dac(untrimmed, falling=True, lsb=LSB):
    """Offset that crosses midscale (31.5) at the untrimmed value."""
    slope = -lsb if falling else lsb
    return lambda code: untrimmed + slope * (code - 31.5)


def counted(read_offset):
    codes = []

    def read(code):
        assert 0 <= code <= 63
        codes.append(code)
        return read_offset(code)

    return read, codes


# ----------------------------------------------------------------------
# Linear DAC
# ----------------------------------------------------------------------

# Zero falls at 31.5 + untrimmed / LSB on a falling DAC and at
# 31.5 - untrimmed / LSB on a rising one. The first two cases keep the
# search result and the last two keep its neighbour above.
KNOWN = [
    # untrimmed  falling  code  offset at code
    (+2.3e-3,    True,    41,   -0.075e-3),    # 40.7: 40 is +0.175 mV
    (-1.1e-3,    True,    27,   +0.025e-3),    # 27.1: 28 is -0.225 mV
    (+2.3e-3,    False,   22,   -0.075e-3),    # 22.3: 23 is +0.175 mV
    (-1.1e-3,    False,   36,   +0.025e-3),    # 35.9: 35 is -0.225 mV
]


@pytest.mark.parametrize("untrimmed, falling, code, offset", KNOWN)
def test_linear_dac_known_code(untrimmed, falling, code, offset):
    result = trim(linear_dac(untrimmed, falling), falling=falling)

    assert result.code == code
    assert result.offset == pytest.approx(offset, abs=1e-9)
    assert result.untrimmed == pytest.approx(untrimmed, abs=1e-9)

    # half-range is 63 / 2 LSB
    assert result.offset_to_range == pytest.approx(untrimmed / (31.5 * LSB), rel=1e-9)


def test_linear_dac_residual_within_half_lsb():
    for falling in (True, False):
        for step in range(-60, 61):
            untrimmed = step * LSB / 7
            result = trim(linear_dac(untrimmed, falling), falling=falling)
            assert abs(result.offset) <= LSB / 2 + 1e-12


def test_wrong_lsb_gives_another_code():
    assert trim(linear_dac(2.3e-3, lsb=2 * LSB)).code == 36
    assert trim(linear_dac(2.3e-3, lsb=LSB / 2)).code == 50


def test_each_code_read_once():
    read, codes = counted(linear_dac(2.3e-3))
    trim(read)

    assert codes[:4] == [0, 63, 31, 32]
    assert len(codes) == len(set(codes))


# ----------------------------------------------------------------------
# Non-monotonic DAC
# ----------------------------------------------------------------------

# The MSB is 1.5 LSB short, so the offset steps up from code 31 to 32.
# The sign search ends on 32 (+0.9 LSB) and code 33 (-0.1 LSB) is the
# better of the bracket.
def short_msb(code):
    return (31.4 - code + 1.5 * (code >= 32)) * LSB


def test_non_monotonic_takes_neighbour():
    read, codes = counted(short_msb)
    result = trim(read)

    assert result.code == 33
    assert result.offset == pytest.approx(-0.1 * LSB, abs=1e-12)
    assert 32 in codes and abs(short_msb(32)) > abs(short_msb(33))


# The MSB is 1 LSB long, so the step from code 31 to 32 is 2 LSB. The sign
# search ends on 31 (+1.2 LSB), and 32 (-0.8 LSB) on the far side of the
# step is closer.
def long_msb(code):
    return (32.2 - code - (code >= 32)) * LSB


def test_large_dnl_takes_neighbour():
    result = trim(long_msb)

    assert result.code == 32
    assert result.offset == pytest.approx(-0.8 * LSB, abs=1e-12)


# The same step the other way round, so the search result is kept.
def long_msb_low(code):
    return (31.8 - code - (code >= 32)) * LSB


def test_large_dnl_keeps_search_result():
    result = trim(long_msb_low)

    assert result.code == 31
    assert result.offset == pytest.approx(+0.8 * LSB, abs=1e-12)


def test_non_monotonic_rising():
    result = trim(lambda code: -short_msb(code), falling=False)

    assert result.code == 33
    assert result.offset == pytest.approx(+0.1 * LSB, abs=1e-12)


# ----------------------------------------------------------------------
# Bad readings
# ----------------------------------------------------------------------

@pytest.mark.parametrize("bad", [None, math.nan, math.inf, -math.inf, "1.2e-3?", "garbled", b"\x00", True, [0.0]])
@pytest.mark.parametrize("at", [0, 63, 31, 40])
def test_bad_reading_raises(bad, at):
    dac = linear_dac(2.3e-3)

    with pytest.raises(TrimError, match=f"code {at}"):
        trim(lambda code: bad if code == at else dac(code))


def test_reading_error_propagates():
    def fails(code):
        raise RuntimeError("operating point failed")

    with pytest.raises(RuntimeError):
        trim(fails)


# ----------------------------------------------------------------------
# Range that misses zero
# ----------------------------------------------------------------------

@pytest.mark.parametrize("untrimmed", [+8.2e-3, -8.2e-3])
@pytest.mark.parametrize("falling", [True, False])
def test_range_short_of_offset_raises(untrimmed, falling):
    with pytest.raises(TrimError, match="does not reach zero"):
        trim(linear_dac(untrimmed, falling), falling=falling)


@pytest.mark.parametrize("falling", [True, False])
def test_wrong_direction_raises(falling):
    read, codes = counted(linear_dac(0.3e-3, falling=not falling))

    with pytest.raises(TrimError, match="does not reach zero"):
        trim(read, falling=falling)
    assert codes == [0, 63]


def test_flat_dac_raises():
    with pytest.raises(TrimError, match="does not reach zero"):
        trim(lambda code: 0.0)


def test_zero_at_end_code():
    result = trim(linear_dac(31.5 * LSB))

    assert result.code == 63
    assert result.offset == 0.0
