# ----------------------------------------------------------------------
# test_measures.py  bench measurement includes on known signals
# ----------------------------------------------------------------------

import importlib.util
import math
import os
import re
import subprocess
from pathlib import Path

import numpy as np
import pytest

from preamp.ngspice import SpiceError, read_value

ROOT     = Path(__file__).resolve().parent.parent
BENCHES  = ROOT / "benches"
CASES    = Path(__file__).resolve().parent / "cases"
KIT      = (Path(os.environ.get("PDK_ROOT", "PDK_ROOT is not set"))
            / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice")

BOLTZMANN = 1.380649e-23       # J/K
KELVIN    = 300.15             # ngspice default of 27 C



# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------

def simulate(tmp_path, include, *cases, kit=False):
    """Output of one batch run of the case decks ahead of a bench include."""
    lines = [f"* {cases[0]} with {include}",
             ".control", "set num_threads=1", ".endc"]
    if kit:
        lines.append(f".lib {KIT} tt")
    lines += [f".include {CASES / case}.sp" for case in cases]
    lines += [f".include {BENCHES / include}", ".end"]
    deck = tmp_path / "deck.sp"
    deck.write_text("\n".join(lines) + "\n")

    # HOME points at the empty run folder to keep a user's .spiceinit out
    result = subprocess.run(
        ["ngspice", "-b", deck.name], cwd=tmp_path, text=True, timeout=120,
        stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
        env=dict(os.environ, HOME=str(tmp_path)))
    assert result.returncode == 0, result.stdout[-2000:]
    return result.stdout


def printed(text, name):
    return re.search(rf"^\s*{re.escape(name)}\s*=", text, re.MULTILINE) is not None


def has_error(text):
    return re.search(r"^\s*Error", text, re.MULTILINE) is not None


def crossings(response, low, high):
    """Frequency and phase margin at every crossing of |response| = 1."""
    grid = np.logspace(math.log10(low), math.log10(high), 20001)
    values = response(grid)
    phase = np.unwrap(np.angle(values))
    above = np.abs(values) > 1

    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        lower, upper = grid[index], grid[index + 1]
        for _ in range(60):
            middle = math.sqrt(lower * upper)
            if (abs(response(middle)) > 1) == above[index]:
                lower = middle
            else:
                upper = middle
        step = np.angle(response(lower) / values[index])
        found.append((lower, 180 + math.degrees(phase[index] + step)))
    return found


# ----------------------------------------------------------------------
# Loop margin
# ----------------------------------------------------------------------

def pole(f, corner):
    return 1 / (1 + 1j * f / corner)


def two_pole_loop(f):
    s = 2j * np.pi * f
    load = 1 / (1 / 40e3 + s * 10e-12)
    return 1e-3 * 1e6 / (1 + s * 1e6 * 160e-12) * load / (10e3 + load)


def notch_loop(f):
    x = 1j * f / 200e3
    notch = (x**2 + 0.1 * x + 1) / (x + 1) ** 2
    return 0.75 * 1e5 * pole(f, 10) * notch * pole(f, 20e6)


def bump_loop(f):
    x = 1j * f / 200e3
    bump = (1 + x) ** 2 / (1 + 0.1 * x) ** 2
    return 0.75 * 1e6 * pole(f, 0.1) * bump * pole(f, 3e6)


# case, loop gain, crossing with the least margin
LOOPS = [
    ("loop_two_pole",  two_pole_loop,  0),
    ("loop_notch",     notch_loop,     0),
    ("loop_bump",      bump_loop,      -1),
]


@pytest.mark.parametrize("case, loop, worst", LOOPS)
def test_loop_margin_known(tmp_path, case, loop, worst):
    expected = crossings(loop, 100, 1e9)
    margins = [margin for _, margin in expected]
    assert min(margins) == margins[worst]
    if len(margins) > 1:
        assert sorted(margins)[1] - margins[worst] > 20

    text = simulate(tmp_path, "loop_margin.inc", case)

    assert not has_error(text)
    assert read_value(text, "loop_gain_db") == pytest.approx(20 * math.log10(abs(loop(100))), abs=0.01)
    assert read_value(text, "crossings") == len(expected)
    assert read_value(text, "crossover_mhz") == pytest.approx(expected[0][0] / 1e6, rel=1e-3)
    assert read_value(text, "phase_margin_deg") == pytest.approx(margins[worst], abs=0.1)


@pytest.mark.parametrize("case", ["loop_below", "loop_above"])
def test_loop_without_crossing(tmp_path, case):
    text = simulate(tmp_path, "loop_margin.inc", case)

    assert read_value(text, "crossings") == 0
    assert not printed(text, "phase_margin_deg")
    assert has_error(text)


# ----------------------------------------------------------------------
# Buffer node
# ----------------------------------------------------------------------

# Each case dips x to -150 and -250 mV in the two sampling windows, in
# either order, and to -500 mV after each window has ended.
@pytest.mark.parametrize("case", ["buffer_dip_late", "buffer_dip_early"])
def test_buffer_node_lowest(tmp_path, case):
    text = simulate(tmp_path, "buffer_node_measure.inc", case)

    assert not has_error(text)
    assert read_value(text, "x_min_mv") == pytest.approx(-250, abs=0.5)


def test_buffer_node_missing(tmp_path):
    text = simulate(tmp_path, "buffer_node_measure.inc", "buffer_missing")

    assert not printed(text, "x_min_mv")
    assert has_error(text)


# ----------------------------------------------------------------------
# Closed-loop gain and settling
# ----------------------------------------------------------------------

STEP  = 0.05                   # V, rising and large falling input steps
SMALL = 0.02                   # V, falling input step of the gain row
TAU  = 0.5                     # us, plate charge through 50k into 10 pF
EDGE = 0.0005                  # us, half the 1 ns edge of the plate drive

RISE_SETTLING = EDGE + TAU * math.log(0.9 / 1e-3)     # 0.2 V to 1.1 V
FALL_SETTLING = EDGE + TAU * math.log(1.4 / 1e-3)     # 1.8 V to 0.4 V


def values(text, name):
    """Every value printed under a name, in the order printed."""
    return [float(value) for value in
            re.findall(rf"^\s*{re.escape(name)}\s*=\s*(\S+)\s*$", text, re.MULTILINE)]


def test_channel_both_signs(tmp_path):
    text = simulate(tmp_path, "channel_measure.inc", "channel_rc")

    # each level window averages the middle of its 2 mV drift
    rise = ((1.4465 + 1.4485) / 2 - 0.95) / STEP
    fall = ((0.7506 + 0.7526) / 2 - 0.95) / -SMALL
    large = ((0.454 + 0.456) / 2 - 0.95) / -STEP

    assert not has_error(text)
    assert rise == pytest.approx(9.95)
    assert fall == pytest.approx(9.92)
    assert large == pytest.approx(9.9)
    assert read_value(text, "closed_loop_gain_rise") == pytest.approx(rise, abs=1e-4)
    assert read_value(text, "closed_loop_gain_fall") == pytest.approx(fall, abs=1e-4)
    assert read_value(text, "closed_loop_gain_large") == pytest.approx(large, abs=1e-4)
    assert values(text, "closed_loop_gain") == pytest.approx([rise, fall], abs=1e-4)

    assert read_value(text, "settling_rise_us") == pytest.approx(RISE_SETTLING, abs=0.002)
    assert read_value(text, "settling_fall_us") == pytest.approx(FALL_SETTLING, abs=0.002)
    assert values(text, "settling_us") == pytest.approx([RISE_SETTLING, FALL_SETTLING], abs=0.002)

    # 1.5 mV after the first connection, 0.6 mV after the second
    assert read_value(text, "open_switch_shift_mv") == pytest.approx(1.5, abs=0.01)

    # The bias current is the later source, 99% up at 15.099 us. The
    # output ramps from 0.9 V at 15.1 us to 0.95 V at 20 us and is within
    # 1 mV of its rest at 19.902 us.
    assert read_value(text, "power_up_us") == pytest.approx(19.902 - 15.099, abs=0.002)


def test_channel_slow_power_up(tmp_path):
    text = simulate(tmp_path, "channel_measure.inc", "channel_slow_rest")

    # 0.94 V until 15.1 us, then 10 mV more by 49 us, so 0.949 V at 45.61 us
    assert not has_error(text)
    assert read_value(text, "power_up_us") == pytest.approx(15.1 + 0.9 * 33.9 - 15.099, abs=0.002)


def test_channel_at_rest_before_the_bias(tmp_path):
    text = simulate(tmp_path, "channel_measure.inc", "channel_rest_early")

    assert not has_error(text)
    assert read_value(text, "power_up_us") == 0


def test_channel_ignores_hold(tmp_path):
    text = simulate(tmp_path, "channel_measure.inc", "channel_hold")

    assert not has_error(text)
    assert read_value(text, "settling_rise_us") == pytest.approx(RISE_SETTLING, abs=0.002)
    assert read_value(text, "settling_fall_us") == pytest.approx(FALL_SETTLING, abs=0.002)


def test_channel_inverted_with_kick(tmp_path):
    text = simulate(tmp_path, "channel_measure.inc", "channel_kick")

    rise = (0.95 - (1.4465 + 1.4485) / 2) / STEP
    fall = (1.6459 - (1.4465 + 1.4485) / 2) / -SMALL
    large = (1.9425 - (1.4465 + 1.4485) / 2) / -STEP

    # The pulse is short against tau, so it acts as 10 mV added at its
    # centroid. Both errors then decay with tau, and the charge error
    # (negative) is left at 0.9 V times exp(-4 us / tau).
    charge = 70.0005
    kick = 74.0015
    error = 10e-3 - 0.9 * math.exp(-(kick - charge) / TAU)
    settling = kick - 70 + TAU * math.log(error / 1e-3)
    discharge = EDGE + TAU * math.log(0.4 / 1e-3)

    assert not has_error(text)
    assert rise == pytest.approx(-9.95)
    assert fall == pytest.approx(-9.92)
    assert large == pytest.approx(-9.9)
    assert values(text, "closed_loop_gain") == pytest.approx([rise, fall], abs=1e-4)
    assert read_value(text, "closed_loop_gain_large") == pytest.approx(large, abs=1e-4)
    assert values(text, "settling_us") == pytest.approx([settling, discharge], abs=0.002)
    assert read_value(text, "settling_rise_us") == pytest.approx(settling, abs=0.002)
    assert read_value(text, "settling_fall_us") == pytest.approx(discharge, abs=0.002)

    # 0.8 mV after the first connection, 1.2 mV after the second
    assert read_value(text, "open_switch_shift_mv") == pytest.approx(1.2, abs=0.01)

    # The supply is the later source, 99% up at 19.9 us. The rest window's
    # 2 mV drift ends 1 mV short of 1.4485 V at 44.5 us.
    assert read_value(text, "power_up_us") == pytest.approx(44.5 - 19.9, abs=0.002)


# case, the figure that must be missing, the one that must be printed
UNSETTLED = [
    ("channel_slow",       "settling_rise_us", "settling_fall_us"),
    ("channel_creep",      "settling_rise_us", "settling_fall_us"),
    ("channel_fall_slow",  "settling_fall_us", "settling_rise_us"),
    ("channel_fall_creep", "settling_fall_us", "settling_rise_us"),
]


@pytest.mark.parametrize("case, missing, settled", UNSETTLED)
def test_channel_plate_not_settled(tmp_path, case, missing, settled):
    text = simulate(tmp_path, "channel_measure.inc", case)

    assert values(text, "closed_loop_gain") == pytest.approx([9.95, 9.95], abs=1e-4)
    assert not printed(text, missing)
    assert printed(text, settled)
    assert len(values(text, "settling_us")) == 1
    assert has_error(text)


# A plate that is already at its final value when the switch closes,
# and a switch that never closes, leave no settling time to read.
@pytest.mark.parametrize("case, missing, settled", [
    ("channel_still",      "settling_rise_us", "settling_fall_us"),
    ("channel_fall_still", "settling_fall_us", "settling_rise_us"),
])
def test_channel_plate_never_leaves_band(tmp_path, case, missing, settled):
    text = simulate(tmp_path, "channel_measure.inc", case)

    assert not printed(text, missing)
    assert read_value(text, settled) > 3
    assert len(values(text, "settling_us")) == 1
    assert has_error(text)


def test_channel_missing_falling_window(tmp_path):
    text = simulate(tmp_path, "channel_measure.inc", "channel_fall_missing")

    assert values(text, "closed_loop_gain") == pytest.approx([9.95], abs=1e-4)
    assert not printed(text, "closed_loop_gain_fall")
    assert not printed(text, "closed_loop_gain_large")
    assert not printed(text, "settling_fall_us")
    assert len(values(text, "settling_us")) == 1
    assert has_error(text)


# The large step taken first would put vout below the linear range in
# the gain row, so neither falling gain is read.
def test_channel_falling_steps_swapped(tmp_path):
    text = simulate(tmp_path, "channel_measure.inc", "channel_fall_swapped")

    assert values(text, "closed_loop_gain") == pytest.approx([9.95], abs=1e-4)
    assert not printed(text, "closed_loop_gain_fall")
    assert not printed(text, "closed_loop_gain_large")
    assert values(text, "settling_us") == pytest.approx([RISE_SETTLING, FALL_SETTLING], abs=0.002)
    assert has_error(text)


def test_channel_missing_small_falling_step(tmp_path):
    text = simulate(tmp_path, "channel_measure.inc", "channel_fall_direct")

    assert values(text, "closed_loop_gain") == pytest.approx([9.95], abs=1e-4)
    assert not printed(text, "closed_loop_gain_fall")
    assert read_value(text, "closed_loop_gain_large") == pytest.approx(9.9, abs=1e-4)
    assert has_error(text)


# ----------------------------------------------------------------------
# Output range
# ----------------------------------------------------------------------

RANGE = "../checks/output_range_measure.inc"


def test_output_range_cubic(tmp_path):
    text = simulate(tmp_path, RANGE, "output_range_cubic")

    low, high = -0.05, 0.09
    assert 9.98 - 3 * 13.3067 * low**2 == pytest.approx(0.99 * 9.98, abs=1e-4)
    assert 9.98 - 3 * 4.10700 * high**2 == pytest.approx(0.99 * 9.98, abs=1e-4)

    assert not has_error(text)
    assert read_value(text, "gain_at_ref") == pytest.approx(9.98, abs=1e-4)
    assert read_value(text, "output_low_v") == pytest.approx(
        0.6 + 9.98 * low - 13.3067 * low**3, abs=1e-3)
    assert read_value(text, "output_high_v") == pytest.approx(
        0.6 + 9.98 * high - 4.10700 * high**3, abs=1e-3)


# the 0.5 mV sweep step puts a bend within 5 mV of vout
def test_output_range_takes_the_bends_nearest_ref(tmp_path):
    text = simulate(tmp_path, RANGE, "output_range_kink")

    assert not has_error(text)
    assert read_value(text, "gain_at_ref") == pytest.approx(10, abs=1e-4)
    assert read_value(text, "output_low_v") == pytest.approx(0.2, abs=0.006)
    assert read_value(text, "output_high_v") == pytest.approx(1.5, abs=0.006)


def test_output_range_without_ends(tmp_path):
    text = simulate(tmp_path, RANGE, "output_range_linear")

    assert read_value(text, "gain_at_ref") == pytest.approx(10, abs=1e-4)
    assert not printed(text, "output_low_v")
    assert not printed(text, "output_high_v")
    assert has_error(text)


def test_output_range_without_ref(tmp_path):
    text = simulate(tmp_path, RANGE, "output_range_stuck")

    assert not printed(text, "gain_at_ref")
    assert not printed(text, "output_low_v")
    assert not printed(text, "output_high_v")
    assert has_error(text)


def output_range_script():
    path = ROOT / "plots" / "output_range.py"
    spec = importlib.util.spec_from_file_location("output_range", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_output_range_reader(tmp_path):
    text = simulate(tmp_path, RANGE, "output_range_cubic")
    (tmp_path / "run.log").write_text(text)

    gain, low, high = output_range_script().ends(tmp_path)
    vout, slope = output_range_script().curve(tmp_path)

    assert gain == pytest.approx(9.98, abs=1e-4)
    assert low == pytest.approx(0.1027, abs=1e-3)
    assert high == pytest.approx(1.4952, abs=1e-3)
    assert len(vout) == len(slope) == 441
    assert max(slope) == pytest.approx(9.98, abs=1e-3)


# the worst low end is the highest, the worst high end the lowest
@pytest.mark.parametrize("first, second", [("tt", "fs_1v98_hot_low"), ("fs_1v98_hot_low", "tt")])
def test_output_range_worst_ends(first, second):
    found = {first: ((10, 0.14, 1.30), None), second: ((10, 0.36, 1.84), None)}

    assert output_range_script().worst(found) == (second, first)


def test_output_range_reader_fails_without_ends(tmp_path):
    text = simulate(tmp_path, RANGE, "output_range_linear")
    (tmp_path / "run.log").write_text(text)

    with pytest.raises(SpiceError):
        output_range_script().ends(tmp_path)
    assert output_range_script().main([str(tmp_path / "absent")]) == 1


# ----------------------------------------------------------------------
# Power
# ----------------------------------------------------------------------

def test_power_resistor_and_sink(tmp_path):
    text = simulate(tmp_path, "power_measure.inc", "power_load")

    power = 1.8 * (1.8 / 9e3 + 50e-6)

    assert not has_error(text)
    assert read_value(text, "power_mw") == pytest.approx(power * 1e3, rel=1e-4)


# ----------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------

def thermal_uvrms(ohms):
    """Input noise of a resistor's 4kTR over 0.5 to 150 Hz."""
    return math.sqrt(4 * BOLTZMANN * KELVIN * ohms * (150 - 0.5)) * 1e6


# `noise ... dec 50 0.5 150` would stop at 144.2 Hz, the last point below
# 150 Hz, and read 2 % low. The measure sweeps on to 200 Hz and ends the
# band at 150 Hz exactly.
def test_noise_resistor(tmp_path):
    text = simulate(tmp_path, "noise_measure.inc", "noise_resistor")

    assert not has_error(text)
    for code in (0, 32, 63):
        assert read_value(text, f"noise_code{code}_uvrms") == pytest.approx(thermal_uvrms(10e6), rel=2e-3)
    assert read_value(text, "input_noise_uvrms") == pytest.approx(thermal_uvrms(10e6), rel=2e-3)


# An added 1 Meg passes at one code only, code 63 in the first case and
# code 0 in the second, so the worst is that code's figure.
@pytest.mark.parametrize("case, noisy", [("noise_trim_high", 63), ("noise_trim_low", 0)])
def test_noise_worst_code(tmp_path, case, noisy):
    text = simulate(tmp_path, "noise_measure.inc", case)

    assert not has_error(text)
    for code in (0, 32, 63):
        ohms = 11e6 if code == noisy else 10e6
        assert read_value(text, f"noise_code{code}_uvrms") == pytest.approx(thermal_uvrms(ohms), rel=2e-3)
    assert read_value(text, "input_noise_uvrms") == pytest.approx(thermal_uvrms(11e6), rel=2e-3)


def test_noise_refuses_a_deck_without_trim_sources(tmp_path):
    text = simulate(tmp_path, "noise_measure.inc", "noise_no_trim")

    assert has_error(text)
    assert not printed(text, "input_noise_uvrms")
    assert not printed(text, "noise_code32_uvrms")


# 1 Meg under xdut.xamp.xinput and 1 Meg below it again; 10 Meg at the
# input and 2 Meg under xdut.xamp.xinputs, which only shares the prefix.
def test_noise_split_resistors(tmp_path):
    text = simulate(tmp_path, "noise_measure.inc", "noise_split_resistors")
    assert not has_error(text)
    assert read_value(text, "input_noise_uvrms") == pytest.approx(thermal_uvrms(14e6), rel=2e-3)

    split = subprocess.run(
        ["python3", str(BENCHES / "noise_split.py")], cwd=ROOT, text=True, timeout=60,
        stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
        env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert split.returncode == 0, split.stdout
    assert read_value(split.stdout, "noise_pair_mirror_uvrms") == pytest.approx(thermal_uvrms(2e6), rel=2e-3)
    assert read_value(split.stdout, "noise_rest_uvrms") == pytest.approx(thermal_uvrms(12e6), rel=2e-3)
    assert (tmp_path / "noise_sources.txt").is_file()


# ----------------------------------------------------------------------
# Open-loop figures
# ----------------------------------------------------------------------

def amplifier(f):
    s = 2j * np.pi * f
    first = 3000 / (1 + s * 3e3 * 26.526e-9)
    boost = 0.1 * (1 + s * 9e3 * 0.8842e-12) / (1 + s * 900 * 0.8842e-12)
    return first * (10 * boost) ** 2


COMMON = 0.05                  # common-mode gain of openloop_amp


def test_openloop_figures(tmp_path):
    # the first run drives only inp, so half the common-mode gain adds in
    def differential(f):
        return amplifier(f) + COMMON / 2

    unity = crossings(differential, 0.1, 1e9)
    assert len(unity) == 3

    text = simulate(tmp_path, "openloop_measure.inc", "openloop_amp")

    dc_gain = 20 * math.log10(abs(differential(1.0)))

    assert read_value(text, "dc_gain_db") == pytest.approx(dc_gain, abs=0.01)
    # dec 20 and linear interpolation in frequency sit up to 0.2 % off
    assert read_value(text, "ugb_mhz") == pytest.approx(unity[0][0] / 1e6, rel=5e-3)
    assert read_value(text, "cmrr_db") == pytest.approx(dc_gain - 20 * math.log10(COMMON), abs=0.01)


# The tail headroom needs a PDK replica of a tail unit at xrep0. The
# PMOS vdsat comes from BSIM4 alone, so the test checks the arithmetic
# and sign.
def test_openloop_tail_headroom(tmp_path):
    assert KIT.is_file(), f"the sky130A PDK is missing: {KIT}"
    text = simulate(tmp_path, "openloop_measure.inc", "openloop_amp", "openloop_bias", kit=True)

    vdsat = read_value(text, "@m.xrep0.msky130_fd_pr__pfet_01v8[vdsat]")
    headroom = 1000 * (1.8 - 1.35 - abs(vdsat))

    assert 0 < vdsat < 0.5
    assert read_value(text, "tail_headroom_mv") == pytest.approx(headroom, abs=0.01)


# The pair margin is the smaller side's VSD less its own replica's vdsat,
# so each case puts the tighter side on the other device.
PAIR_SIDES = [
    ("openloop_pair_out",  "xrep1", 0.15),
    ("openloop_pair_load", "xrep2", 0.15),
]


@pytest.mark.parametrize("case, tight, vsd", PAIR_SIDES)
def test_openloop_pair_headroom(tmp_path, case, tight, vsd):
    assert KIT.is_file(), f"the sky130A PDK is missing: {KIT}"
    text = simulate(tmp_path, "openloop_measure.inc", case, kit=True)

    vdsat = read_value(text, f"@m.{tight}.msky130_fd_pr__pfet_01v8_lvt[vdsat]")

    assert 0 < vdsat < 0.3
    assert read_value(text, "pair_headroom_mv") == pytest.approx(1000 * (vsd - vdsat), abs=0.01)


def test_openloop_headroom_without_replicas(tmp_path):
    text = simulate(tmp_path, "openloop_measure.inc", "openloop_amp")

    assert not printed(text, "pair_headroom_mv")
    assert not printed(text, "tail_headroom_mv")
    assert has_error(text)
