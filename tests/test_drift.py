# ----------------------------------------------------------------------
# test_drift.py  unit tests of the trim drift bench and its record
# ----------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from preamp import benches, drift
from preamp.ngspice import Simulator, read_value

CASES = Path(__file__).resolve().parent / "cases"


def drift_bench():
    return benches.load("drift")


def copy_run(tmp_path):
    shutil.copytree(CASES / "drift_run", tmp_path / "drift")
    return tmp_path / "drift"


def edit_log(folder, sample, old, new):
    log = folder / f"tt_sample_{sample}" / "command.log"
    text = log.read_text()
    assert old in text
    log.write_text(text.replace(old, new))


# ----------------------------------------------------------------------
# Conditions and temperature
# ----------------------------------------------------------------------

@pytest.mark.parametrize("temp, supply, expected", [
    (27.0, 1.8,  [("reread", 27.0, 1.8), ("0c", 0.0, 1.8), ("70c", 70.0, 1.8),
                  ("1v62", 27.0, 1.62), ("1v98", 27.0, 1.98)]),
    (27.0, 1.62, [("reread", 27.0, 1.62), ("0c", 0.0, 1.62), ("70c", 70.0, 1.62),
                  ("1v98", 27.0, 1.98)]),
])
def test_conditions(temp, supply, expected):
    assert drift_bench().conditions(temp, supply) == expected


@pytest.mark.parametrize("label, name", [("0c", "0 C"), ("70c", "70 C"), ("m40c", "-40 C"),
                                         ("1v62", "1.62 V"), ("1v98", "1.98 V")])
def test_condition_names(label, name):
    assert drift.condition_name(label) == name


def test_condition_labels():
    assert drift.condition_label(temp=70.0) == "70c"
    assert drift.condition_label(temp=-40) == "m40c"
    assert drift.condition_label(supply=1.62) == "1v62"
    with pytest.raises(drift.DriftError):
        drift.condition_label()
    with pytest.raises(drift.DriftError):
        drift.condition_name("hot")


def test_deck_sets_temperature_after_the_header(tmp_path):
    path = benches.load("trim").write_deck(tmp_path, "hot", 70.0, 1.62, "HEADER", "NETLIST")
    lines = path.read_text().splitlines()

    assert lines.index(".temp 70") == lines.index(".include HEADER") + 1
    assert "vdd    vdd   0     1.62" in lines
    assert "vt5   trim5 0     {1.62 * t5}" in lines
    assert not any("{vdd" in line for line in lines)


# The header that signoff writes carries its corner's .temp. A later .temp
# must win, which a resistor's temperature coefficient shows.
@pytest.mark.parametrize("later, temp, other, volts", [(True, 70.0, 27.0, 1.43),
                                                     (False, 27.0, 70.0, 1.0)])
def test_later_temp_line_wins(tmp_path, later, temp, other, volts):
    header = tmp_path / "header.spice"
    header.write_text("* corner header\n.temp 27\n.param vdd=1.8 vref=0.6\n")
    deck = tmp_path / "deck.sp"
    deck.write_text("\n".join([
        "* temperature of a resistor", f".include {header}",
        ".temp 70" if later else "", "r1 a 0 1k tc1=0.01", "i1 0 a 1m",
        ".control", "set num_threads=1", ".endc", ".end", ""]))

    with Simulator(deck, cwd=tmp_path) as simulator:
        text = simulator.run(["op", "print v(a)"])
        assert drift.analysis_temperature(text) == temp
        assert read_value(text, "v(a)") == pytest.approx(volts, rel=1e-6)
        drift_bench().check_temperature(simulator, temp)
        with pytest.raises(drift.DriftError):
            drift_bench().check_temperature(simulator, other)


@pytest.mark.parametrize("text", [
    "No. of Data Rows : 1\n",
    "Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
    "Doing analysis at TEMP = 70.000000 and TNOM = 27.000000\n",
])
def test_analysis_temperature_missing_or_ambiguous(text):
    with pytest.raises(drift.DriftError):
        drift.analysis_temperature(text)


# ----------------------------------------------------------------------
# Record
# ----------------------------------------------------------------------

def test_drift_known_run():
    parts = drift.read_run(CASES / "drift_run")
    assert [part.name for part in parts] == ["1", "2", "3"]
    assert parts[0].code == 39
    assert parts[0].offsets == {"0c": 0.02, "70c": 0.21, "1v62": 0.06, "1v98": 0.04}

    assert [part.worst() for part in parts] == [0.21, -0.34, 0.31]
    assert [part.name for part in drift.worst_first(parts)] == ["2", "3", "1"]
    assert [part.name for part in drift.worst_first(parts[::-1])] == ["2", "3", "1"]
    assert parts[1].failures() == {"70c": -0.34}
    assert parts[2].failures() == {"1v62": 0.31}
    assert parts[0].failures() == {}


def test_drift_worst_counts_the_trim_condition():
    part = drift.Part("1", 32, 0.5, 0.5, -0.32, {"0c": 0.1, "70c": 0.2})
    assert part.worst() == -0.32
    assert part.failures() == {"trim": -0.32}


def test_drift_summary_lists_failures_worst_first():
    parts = drift.read_run(CASES / "drift_run")
    text = drift.summary(parts, trim_run=CASES / "trim_run")

    assert "parts = 3" in text
    assert "worst_part = 2" in text
    assert "worst_offset_mv = -0.34" in text
    assert "failures = 2" in text
    assert text.index("part 2 at 70 C: -0.340 mV") < text.index("part 3 at 1.62 V: +0.310 mV")
    assert "trim_bench_difference_mv = 0.000000" in text

    rows = [line.split() for line in text.splitlines() if line[:1].isdigit()]
    assert [row[0] for row in rows] == ["2", "3", "1"]
    assert rows[0][-1] == "-0.340"
    assert rows[1][-3] == "+0.310"


def test_drift_table_has_no_negative_zero():
    part = drift.Part("1", 32, 0.1, 0.1, -0.0004, {"0c": 0.05})
    assert "-0.000" not in drift.table([part])


def test_drift_untrimmed_must_repeat_between_runs(tmp_path):
    folder = copy_run(tmp_path)
    edit_log(folder, 2, "untrimmed_reread_mv = -0.4", "untrimmed_reread_mv = -0.45")
    with pytest.raises(drift.DriftError, match="mismatch draws differ"):
        drift.summary(drift.read_run(folder))


def test_drift_untrimmed_must_match_the_trim_bench(tmp_path):
    folder = copy_run(tmp_path)
    edit_log(folder, 3, "offset_untrimmed_mv = 0.1", "offset_untrimmed_mv = 0.12")
    edit_log(folder, 3, "untrimmed_reread_mv = 0.1", "untrimmed_reread_mv = 0.12")
    parts = drift.read_run(folder)
    drift.summary(parts)
    with pytest.raises(drift.DriftError, match="not the same"):
        drift.summary(parts, trim_run=CASES / "trim_run")


def test_drift_sample_missing_from_the_trim_bench(tmp_path):
    folder = copy_run(tmp_path)
    shutil.copytree(folder / "tt_sample_3", folder / "tt_sample_4")
    with pytest.raises(drift.DriftError, match="sample 4"):
        drift.summary(drift.read_run(folder), trim_run=CASES / "trim_run")


@pytest.mark.parametrize("old, new", [
    ("offset_70c_mv = 0.21", "offset_70c_mv = 0,21"),
    ("trim_code = 39", "trim_code = 39.5"),
    ("untrimmed_reread_mv = 1.2", ""),
    ("offset_0c_mv = 0.02", "offset_0c_mv = 0.02\noffset_0c_mv = 0.03"),
])
def test_drift_garbled_log_fails(tmp_path, old, new):
    folder = copy_run(tmp_path)
    edit_log(folder, 1, old, new)
    with pytest.raises(drift.DriftError):
        drift.read_run(folder)


def test_drift_failed_part_gives_its_error(tmp_path):
    folder = copy_run(tmp_path)
    log = folder / "tt_sample_2" / "command.log"
    log.write_text("trim_code = 30\nError: ngspice gave no answer in 300 s\n")
    with pytest.raises(drift.DriftError, match="no answer"):
        drift.read_run(folder)


def test_drift_missing_log_or_folder_fails(tmp_path, capsys):
    folder = copy_run(tmp_path)
    (folder / "tt_sample_1" / "command.log").unlink()
    with pytest.raises(drift.DriftError):
        drift.read_run(folder)
    with pytest.raises(drift.DriftError):
        drift.read_run(tmp_path / "absent")

    (tmp_path / "empty").mkdir()
    assert drift.main([str(tmp_path / "empty")]) == 1
    assert "no runs" in capsys.readouterr().err


def test_drift_command_prints_the_record(capsys):
    assert drift.main([str(CASES / "drift_run"), "--trim", str(CASES / "trim_run")]) == 0
    text = capsys.readouterr().out
    assert "failures = 2" in text
    assert text.rstrip().endswith("=")
