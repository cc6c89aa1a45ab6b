# ----------------------------------------------------------------------
# test_core_measures.py  core cell measurement includes on known signals
# ----------------------------------------------------------------------

import pytest

from preamp.ngspice import read_value
from test_measures import has_error, printed, simulate

UNIT    = 10e-9                # A, unit current of dac_binary
GM      = 120                  # uS, ideal stage of the pair_gm cases


# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------

def dac_output(code, extras):
    """i(trim_b) - i(trim_a) of dac_binary with extra steps at given codes."""
    output = sum(UNIT * 2**bit * (1 if code >> bit & 1 else -1) for bit in range(6))
    for threshold, amount in extras:
        output += amount if code >= threshold else -amount
    return output


def dac_figures(extras):
    """Mean step in nA, largest |DNL| and the code that the worst step reaches."""
    outputs = [dac_output(code, extras) for code in range(64)]
    steps = [upper - lower for lower, upper in zip(outputs, outputs[1:])]
    mean = (outputs[-1] - outputs[0]) / 63
    errors = [abs(step / mean - 1) for step in steps]
    worst = max(errors)
    return mean * 1e9, worst, errors.index(worst) + 1


# ----------------------------------------------------------------------
# Trim DAC
# ----------------------------------------------------------------------

def test_dac_ideal(tmp_path):
    text = simulate(tmp_path, "dac_measure.inc", "dac_binary")

    assert not has_error(text)
    assert read_value(text, "lsb_na") == pytest.approx(2 * UNIT * 1e9, rel=1e-5)
    assert read_value(text, "dnl_lsb") == pytest.approx(0, abs=1e-6)


# case, extra steps as (code, amount moved to trim_b), code of the worst step
STEPS = [
    ("dac_wide_early", [(3, 3e-9), (60, 1e-9)],  3),
    ("dac_wide_late",  [(3, 1e-9), (60, 3e-9)],  60),
    ("dac_short",      [(10, 2e-9), (40, -4e-9)], 40),
    ("dac_heavy_msb",  [(32, 5e-9)],             32),
]


@pytest.mark.parametrize("case, extras, worst", STEPS)
def test_dac_worst_step(tmp_path, case, extras, worst):
    lsb, dnl, code = dac_figures(extras)
    assert code == worst
    assert 0.25 < dnl < 1

    text = simulate(tmp_path, "dac_measure.inc", "dac_binary", case)

    assert not has_error(text)
    assert read_value(text, "lsb_na") == pytest.approx(lsb, rel=1e-5)
    assert read_value(text, "dnl_lsb") == pytest.approx(dnl, abs=1e-5)
    assert read_value(text, "dnl_code") == worst


def test_dac_wrong_sign(tmp_path):
    text = simulate(tmp_path, "dac_measure.inc", "dac_reversed_bit")

    assert has_error(text)
    assert "from code 3 to 4 has the wrong sign" in text
    assert not printed(text, "dnl_lsb")
    assert not printed(text, "lsb_na")


def test_dac_output_not_held(tmp_path):
    text = simulate(tmp_path, "dac_measure.inc", "dac_unheld")

    assert has_error(text)
    assert not printed(text, "dnl_lsb")
    assert not printed(text, "lsb_na")


# ----------------------------------------------------------------------
# Input pair
# ----------------------------------------------------------------------

# case, gm1 at 1 kHz in uS
STAGES = [
    ("pair_gm_flat",     GM),
    ("pair_gm_pole",     GM / (1 + (1e3 / 10e3) ** 2)),
    ("pair_gm_reversed", -GM),
]


@pytest.mark.parametrize("case, gm", STAGES)
def test_pair_gm_known(tmp_path, case, gm):
    text = simulate(tmp_path, "pair_gm_measure.inc", "pair_gm_bench", case)

    assert not has_error(text)
    assert read_value(text, "gm1_us") == pytest.approx(gm, rel=1e-5)
    assert read_value(text, "tail_ua") == pytest.approx(20, rel=1e-6)
    assert read_value(text, "load_a_v") == pytest.approx(0.7, rel=1e-6)
    assert read_value(text, "out1_dc_na") == pytest.approx(30, rel=1e-5)
    assert read_value(text, "gm_over_id") == pytest.approx(gm / 10, rel=1e-5)


def test_pair_gm_output_not_held(tmp_path):
    text = simulate(tmp_path, "pair_gm_measure.inc", "pair_gm_unheld")

    assert has_error(text)
    assert not printed(text, "gm1_us")
    assert not printed(text, "gm_over_id")


# ----------------------------------------------------------------------
# Bias mirror
# ----------------------------------------------------------------------

# case, tail ratio, DAC unit nA per uA of iref, worse deviation in %;
# the worse copy is the low one, once the tail and once the unit
COPIES = [
    ("bias_tail_low", 0.92, 3.12, 8),
    ("bias_unit_low", 1.04, 2.64, 12),
]


@pytest.mark.parametrize("case, tail, unit, worst", COPIES)
def test_bias_worse_copy(tmp_path, case, tail, unit, worst):
    text = simulate(tmp_path, "bias_currents_measure.inc", "bias_board", case)

    assert not has_error(text)
    assert read_value(text, "tail_ratio") == pytest.approx(tail, rel=1e-6)
    assert read_value(text, "unit_na_per_ua") == pytest.approx(unit, rel=1e-6)
    assert read_value(text, "ratio_error_pct") == pytest.approx(worst, rel=1e-5)


@pytest.mark.parametrize("case", ["bias_no_unit", "bias_no_reference"])
def test_bias_missing_current(tmp_path, case):
    text = simulate(tmp_path, "bias_currents_measure.inc", case)

    assert has_error(text)
    assert not printed(text, "ratio_error_pct")
    assert not printed(text, "tail_ratio")


# ----------------------------------------------------------------------
# Feedback network
# ----------------------------------------------------------------------

# case, ratio read from the sense step
DIVIDERS = [
    ("network_ideal",    10),
    ("network_offset",   10),
    ("network_reversed", -10),
]


@pytest.mark.parametrize("case, ratio", DIVIDERS)
def test_network_ratio_known(tmp_path, case, ratio):
    text = simulate(tmp_path, "network_ratio_measure.inc", "network_bench", case)

    assert not has_error(text)
    assert read_value(text, "gain") == pytest.approx(ratio, rel=1e-6)


# case, words of the expected error
BROKEN = [
    ("network_stuck",    "fb does not move with sense"),
    ("network_undriven", "sense did not follow the vsense step"),
    ("network_no_sense", "no sense node"),
]


@pytest.mark.parametrize("case, message", BROKEN)
def test_network_ratio_broken(tmp_path, case, message):
    cases = ["network_bench", case] if case == "network_stuck" else [case]
    text = simulate(tmp_path, "network_ratio_measure.inc", *cases)

    assert has_error(text)
    assert message in text
    assert not printed(text, "gain")


# ----------------------------------------------------------------------
# Buffer balance
# ----------------------------------------------------------------------

REPLICA = 23.03e-6             # A, replica current of buffer_balance_bench

# case, source and sink current in A
BALANCES = [
    ("buffer_balance_more", 23.00e-6, 22.97e-6),
    ("buffer_balance_less", 23.00e-6, 23.05e-6),
]


@pytest.mark.parametrize("case, source, sink", BALANCES)
def test_buffer_balance_known(tmp_path, case, source, sink):
    buffer = (source + REPLICA) / 2
    text = simulate(tmp_path, "buffer_balance_measure.inc", "buffer_balance_bench", case)

    assert not has_error(text)
    assert read_value(text, "imbalance_na") == pytest.approx((source - sink) * 1e9, rel=1e-4)
    assert read_value(text, "buffer_ua") == pytest.approx(buffer * 1e6, rel=1e-5)
    assert read_value(text, "source_less_sink_pct") == pytest.approx(
        100 * (source - sink) / buffer, rel=1e-4)


# case, the error it must print
UNREADABLE = [
    ("buffer_balance_unheld",    "out1 is not held by vhold"),
    ("buffer_balance_shared",    "no vcell ammeter"),
    ("buffer_balance_free_vout", "vout is not held by vvout"),
]


@pytest.mark.parametrize("case, error", UNREADABLE)
def test_buffer_balance_unreadable(tmp_path, case, error):
    text = simulate(tmp_path, "buffer_balance_measure.inc", case)

    assert has_error(text)
    assert error in text
    assert not printed(text, "source_less_sink_pct")
    assert not printed(text, "buffer_ua")
