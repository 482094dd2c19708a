import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import spicerun  # noqa: E402
import zero  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
LSB = zero.LSB


def comparator(threshold):
    calls = []

    def decide(v):
        calls.append(v)
        return v > threshold
    return decide, calls


@pytest.mark.parametrize("threshold_lsb", [0.3, -0.3, 0.71, -0.02])
def test_search_finds_the_threshold_to_a_sixteenth(threshold_lsb):
    decide, calls = comparator(threshold_lsb * LSB)
    found, bracketed = zero.search(decide)
    assert bracketed
    assert abs(found / LSB - threshold_lsb) <= 1 / 32 + 1e-12
    assert len(calls) == 7


def test_code_has_the_opposite_sign_of_the_threshold():
    decide, _ = comparator(0.3 * LSB)
    found, _ = zero.search(decide)
    assert zero.code_at_vcm(found) == pytest.approx(-0.3, abs=1 / 32)
    assert zero.code_at_vcm(-0.5 * LSB) == pytest.approx(0.5)


def test_threshold_beyond_the_bracket_is_reported_at_its_edge():
    decide, calls = comparator(2.5 * LSB)
    assert zero.search(decide) == (LSB, False)
    decide, calls = comparator(-2.5 * LSB)
    assert zero.search(decide) == (-LSB, False)
    assert len(calls) == 1


def test_parse_takes_named_values():
    text = (CASES / "zero_step_log.txt").read_text()
    values = spicerun.parse_figures(text, ["dec_level", "unit_z_ff", "unit_y_ff"])
    assert values["dec_level"] == pytest.approx(1.2)
    assert values["unit_z_ff"] == pytest.approx(25.643041369)
    assert values["unit_y_ff"] == pytest.approx(700.125)


def test_parse_fails_on_a_missing_value():
    text = (CASES / "zero_step_log.txt").read_text()
    with pytest.raises(spicerun.MeasureError, match="unit_q_ff"):
        spicerun.parse_figures(text, ["dec_level", "unit_q_ff"])


def test_parse_fails_on_a_garbled_value():
    with pytest.raises(spicerun.MeasureError, match="unparsed"):
        spicerun.parse_figures("dec_level = 1.2.3e\n", ["dec_level"])


def test_changed_draw_stops_the_search(tmp_path, monkeypatch):
    logs = iter(["dec_level = 0\nunit_z_ff = 25.1\nunit_y_ff = 700\n",
                 "dec_level = 1.2\nunit_z_ff = 25.2\nunit_y_ff = 700\n"])

    class Done:
        def __init__(self, text):
            self.stdout, self.stderr, self.returncode = text, "", 0

    monkeypatch.setattr(spicerun.subprocess, "run", lambda *a, **k: Done(next(logs)))
    runner = zero.Runner(tmp_path, "header.spice", "cells.spice", tmp_path, 1.2)
    assert runner(-LSB) is False
    with pytest.raises(spicerun.MeasureError, match="changed"):
        runner(LSB)


def test_failed_simulation_is_an_error(tmp_path, monkeypatch):
    class Failed:
        stdout, stderr, returncode = "", "error", 1

    monkeypatch.setattr(spicerun.subprocess, "run", lambda *a, **k: Failed())
    runner = zero.Runner(tmp_path, "header.spice", "cells.spice", tmp_path, 1.2)
    with pytest.raises(spicerun.MeasureError, match="ngspice failed"):
        runner(0.0)
