# ----------------------------------------------------------------------
# test_records.py  unit tests of the long-record readers
# ----------------------------------------------------------------------

import json
import math
import shutil
import statistics
from pathlib import Path

import pytest

from preamp import samples, trim_yield
from preamp.model import ModelError

CASES = Path(__file__).resolve().parent / "cases"


# ----------------------------------------------------------------------
# Mismatch samples
# ----------------------------------------------------------------------

def test_samples_known_run():
    found = samples.read_samples(CASES / "trim_run")
    assert sorted(found) == [1, 2, 3, 4]
    assert found[4][0] is None
    assert "does not reach zero" in found[4][1]

    figures = samples.summary(found)
    assert figures["samples"] == 4
    assert list(figures["failed"]) == [4]
    assert figures["untrimmed_mean_mv"] == pytest.approx(0.3)
    assert figures["untrimmed_sigma_mv"] == pytest.approx(statistics.stdev([1.2, -0.4, 0.1]))
    assert figures["trimmed_min_mv"] == pytest.approx(-0.35)
    assert figures["trimmed_max_mv"] == pytest.approx(0.05)
    assert figures["outside_limit"] == {2: -0.35}
    assert figures["gain_mean"] == pytest.approx(10.0)


def test_samples_range_takes_the_wider_side_in_both_orders():
    def run(ranges):
        return {number: ({"channel_gain": 10, "offset_untrimmed_mv": value,
                          "offset_trimmed_mv": 0, "offset_to_range": value,
                          "trim_code": 32}, "")
                for number, value in enumerate(ranges, 1)}

    spread = 3 * statistics.stdev([0.1, 0.2, 0.6])
    assert samples.summary(run([0.1, 0.2, 0.6]))["range_3sigma"] == pytest.approx(0.3 + spread)
    assert samples.summary(run([-0.1, -0.2, -0.6]))["range_3sigma"] == pytest.approx(0.3 + spread)


def test_samples_garbled_log_is_a_failed_sample(tmp_path):
    shutil.copytree(CASES / "trim_run", tmp_path / "trim")
    log = tmp_path / "trim" / "tt_sample_1" / "command.log"
    log.write_text(log.read_text().replace("offset_trimmed_mv = 0.05", "offset_trimmed_mv = 0,05"))
    found = samples.read_samples(tmp_path / "trim")
    assert found[1][0] is None
    assert "offset_trimmed_mv" in found[1][1]


def test_samples_missing_log_or_folder_fails(tmp_path):
    shutil.copytree(CASES / "trim_run", tmp_path / "trim")
    (tmp_path / "trim" / "tt_sample_2" / "command.log").unlink()
    with pytest.raises(samples.SampleError):
        samples.read_samples(tmp_path / "trim")
    with pytest.raises(samples.SampleError):
        samples.read_samples(tmp_path / "absent")


def test_samples_command_fails_on_an_empty_folder(tmp_path, capsys):
    assert samples.main([str(tmp_path)]) == 1
    assert "no sample folders" in capsys.readouterr().err


# ----------------------------------------------------------------------
# Trim yield
# ----------------------------------------------------------------------

PARAMETERS = {
    "offsets": {"gm1": 170e-6, "pair_vt": 0.4e-3, "mirror_sigma": 0, "source_sigma": 0,
                "bias_source_sigma": 0, "sink_sigma": 0, "bias_sink_sigma": 0,
                "pair_mean": 0, "mirror_mean": 0, "buffer_mean": 0, "dac_midscale": 0},
    "dac": {"unit": 15e-9, "unit_sigma": 0.0, "gm1": 170e-6},
}


def write_model(path, parameters=PARAMETERS):
    path.write_text(json.dumps(parameters))
    return path


def test_yield_of_an_ideal_dac(tmp_path):
    offsets, dac = trim_yield.load(write_model(tmp_path / "model.json"))
    assert offsets.sigma() == pytest.approx(math.sqrt(2) * 0.4e-3)

    parts = trim_yield.draw_parts(offsets, dac, 2000, seed=1)
    figures = trim_yield.summary(parts)
    assert figures["untrimmed_sigma_mv"] == pytest.approx(math.sqrt(2) * 0.4, rel=0.1)
    assert figures["range_failures"] == 0
    assert figures["yield_pct"] == 100
    assert figures["worst_trimmed_mv"] <= dac.lsb() / 2 * 1e3 + 1e-9


def test_yield_counts_parts_outside_the_range():
    offsets = trim_yield.OffsetSources(**PARAMETERS["offsets"])
    wide = trim_yield.OffsetSources(**{**PARAMETERS["offsets"], "pair_vt": 5e-3})
    dac = trim_yield.Dac(**PARAMETERS["dac"])

    # a half-range of 5.6 mV against a sigma of 7 mV
    figures = trim_yield.summary(trim_yield.draw_parts(wide, dac, 500, seed=2))
    assert 200 < figures["range_failures"] < 400
    assert figures["yield_pct"] == pytest.approx(100 * figures["within_limit"] / 500)
    assert trim_yield.summary(trim_yield.draw_parts(offsets, dac, 500, seed=2))["yield_pct"] == 100


@pytest.mark.parametrize("values", [(0.1e-3, -0.25e-3), (-0.25e-3, 0.1e-3)])
def test_yield_summary_keeps_the_sign_of_its_extremes(values):
    parts = [trim_yield.Part(1e-3, value, 30) for value in values]
    parts.append(trim_yield.Part(9e-3, math.nan, -1))
    figures = trim_yield.summary(parts)
    assert figures["trimmed_min_mv"] == pytest.approx(-0.25)
    assert figures["trimmed_max_mv"] == pytest.approx(0.1)
    assert figures["worst_trimmed_mv"] == pytest.approx(0.25)
    assert figures["within_limit"] == 2
    assert figures["range_failures"] == 1


def test_yield_histogram_bins():
    counts = trim_yield.histogram([0.001e-3, 0.019e-3, 0.021e-3, -0.001e-3])
    assert counts == pytest.approx({-0.02e-3: 1, 0.0: 2, 0.02e-3: 1})


@pytest.mark.parametrize("text", ["{}", "not json", json.dumps({"offsets": {}, "dac": {}})])
def test_yield_refuses_garbled_parameters(tmp_path, text):
    path = tmp_path / "model.json"
    path.write_text(text)
    with pytest.raises(ModelError):
        trim_yield.load(path)


def test_yield_command_fails_on_a_missing_file(tmp_path, capsys):
    assert trim_yield.main([str(tmp_path / "absent.json")]) == 1
    assert "Error" in capsys.readouterr().err


def test_yield_is_repeatable(tmp_path):
    offsets, dac = trim_yield.load(write_model(tmp_path / "model.json"))
    first = trim_yield.draw_parts(offsets, dac, 50, seed=7)
    second = trim_yield.draw_parts(offsets, dac, 50, seed=7)
    assert first == second
