# ----------------------------------------------------------------------
# test_ngspice.py  unit tests of the ngspice simulator and readers
# ----------------------------------------------------------------------

import math
import os
import signal
import time
from pathlib import Path

import pytest

from preamp import benches
from preamp.ngspice import Simulator, SpiceError, read_value

CASES = Path(__file__).resolve().parent / "cases"


def load_bench_trim():
    return benches.load("trim")


def ngspice_children():
    """Live ngspice processes started by this one."""
    found = []
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            stat = (entry / "stat").read_text()
        except OSError:
            continue
        name = stat[stat.index("(") + 1:stat.rindex(")")]
        state, parent = stat[stat.rindex(")") + 2:].split()[:2]
        if name == "ngspice" and int(parent) == os.getpid() and state != "Z":
            found.append(int(entry.name))
    return found


# ----------------------------------------------------------------------
# read_value
# ----------------------------------------------------------------------

PRINTED = """\
No. of Data Rows : 1
v(vout) = 9.000000e-01
  v(ref) = 6.000000e-01
@m.xrep0.msky130_fd_pr__pfet_01v8[vdsat] = -5.172816e-02
closed_loop_gain = 9.95
crossings = 3
v(vout2) = 1.000000e+00
"""


@pytest.mark.parametrize("name, value", [
    ("v(vout)",                                         0.9),
    ("v(ref)",                                          0.6),
    ("@m.xrep0.msky130_fd_pr__pfet_01v8[vdsat]",   -0.05172816),
    ("closed_loop_gain",                                9.95),
    ("crossings",                                       3.0),
])
def test_read_value_known(name, value):
    assert read_value(PRINTED, name) == value


@pytest.mark.parametrize("name", ["v(out)", "vout", "v(vout3)", "phase_margin_deg"])
def test_read_value_missing_raises(name):
    with pytest.raises(SpiceError, match="found 0"):
        read_value(PRINTED, name)


def test_read_value_duplicate_raises():
    text = PRINTED + "v(vout) = 9.000000e-01\n"

    with pytest.raises(SpiceError, match="found 2"):
        read_value(text, "v(vout)")


@pytest.mark.parametrize("garbled", ["1.2e-3?", "nan", "inf", "-inf", "1,5", "1e", "e5", "--1",
                                     "9.95V", "0x10", "*****"])
def test_read_value_garbled_raises(garbled):
    with pytest.raises(SpiceError, match="not a number"):
        read_value(f"v(vout) = {garbled}\n", "v(vout)")


@pytest.mark.parametrize("line", ["v(vout) = ", "v(vout) = 0.9 V", "v(vout) 0.9", "v(vout) = 0.9, 0.0"])
def test_read_value_incomplete_line_raises(line):
    with pytest.raises(SpiceError):
        read_value(line + "\n", "v(vout)")


# ----------------------------------------------------------------------
# Simulator
# ----------------------------------------------------------------------

def test_simulator_reads_divider(tmp_path):
    with Simulator(CASES / "pipe_divider.sp", cwd=tmp_path, timeout=30) as simulator:
        low = read_value(simulator.run(["op", "print v(out)"]), "v(out)")
        high = read_value(simulator.run(["alterparam step=1", "reset", "op", "print v(out)"]), "v(out)")
        back = read_value(simulator.run(["alterparam step=0", "reset", "op", "print v(out)"]), "v(out)")

    assert low == pytest.approx(0.25, abs=1e-9)
    assert high == pytest.approx(0.5, abs=1e-9)
    assert back == pytest.approx(0.25, abs=1e-9)


@pytest.mark.parametrize("commands", [
    ["alterparam nosuch=1", "reset", "op"],
    ["alter rmissing=5", "op"],
    ["let half = v(out) /"],
])
def test_simulator_command_error_raises(tmp_path, commands):
    with Simulator(CASES / "pipe_divider.sp", cwd=tmp_path, timeout=30) as simulator:
        with pytest.raises(SpiceError):
            simulator.run(commands)

        assert read_value(simulator.run(["op", "print v(out)"]), "v(out)") == pytest.approx(0.25, abs=1e-9)


# ngspice 45 only warns about a missing vector, so the batch comes back
# and the reader raises.
def test_simulator_missing_vector_raises(tmp_path):
    with Simulator(CASES / "pipe_divider.sp", cwd=tmp_path, timeout=30) as simulator:
        text = simulator.run(["op", "print v(nowhere)"])

        with pytest.raises(SpiceError, match="found 0"):
            read_value(text, "v(nowhere)")


@pytest.mark.parametrize("case", ["pipe_unknown_cell", "pipe_missing_include"])
def test_simulator_deck_error_raises(tmp_path, case):
    with pytest.raises(SpiceError):
        Simulator(CASES / f"{case}.sp", cwd=tmp_path, timeout=30)


# Fails at present. Simulator.__init__ raises without closing ngspice, and
# the reader thread holds the Popen object, so the process waits on its
# input until Python exits. The test ends what it finds.
def test_simulator_deck_error_ends_process(tmp_path):
    before = set(ngspice_children())

    with pytest.raises(SpiceError):
        Simulator(CASES / "pipe_unknown_cell.sp", cwd=tmp_path, timeout=30)

    deadline = time.monotonic() + 2
    left = set(ngspice_children()) - before
    while left and time.monotonic() < deadline:
        time.sleep(0.1)
        left = set(ngspice_children()) - before

    for pid in left:
        os.kill(pid, signal.SIGKILL)
        try:
            os.waitpid(pid, 0)
        except ChildProcessError:
            pass
    assert not left


# ----------------------------------------------------------------------
# Input offset
# ----------------------------------------------------------------------

@pytest.mark.parametrize("vout, ref, gain, offset", [
    (0.61,    0.6,   10,     1e-3),
    (0.59,    0.6,   10,     -1e-3),
    (0.6995,  0.6,   9.95,   10e-3),
    (0.6,     0.6,   9.95,   0.0),
])
def test_input_offset_known(vout, ref, gain, offset):
    trim = load_bench_trim()

    assert trim.input_offset(vout, ref, gain) == pytest.approx(offset, abs=1e-12)


@pytest.mark.parametrize("gain", [0.0, -9.95, math.nan])
def test_input_offset_bad_gain_raises(gain):
    trim = load_bench_trim()

    with pytest.raises(SpiceError, match="closed-loop gain"):
        trim.input_offset(0.61, 0.6, gain)
