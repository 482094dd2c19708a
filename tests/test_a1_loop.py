import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import a1_loop  # noqa: E402
import spicerun  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_worst_margin_and_gain_in_either_order():
    results = {"reset": {"pm": 84.0, "gain": 105.0}, "balance": {"pm": 66.0, "gain": 104.0}}
    assert a1_loop.worst(results, "pm") == "balance"
    assert a1_loop.worst(dict(reversed(list(results.items()))), "pm") == "balance"
    assert a1_loop.worst(results, "gain") == "balance"
    results["reset"]["gain"] = 90.0
    assert a1_loop.worst(results, "gain") == "reset"


def test_every_configuration_of_the_plan_is_there():
    names = set(a1_loop.CONFIGS)
    assert {"reset_x1_y1", "reset_x15_y1", "reset_x1_y15", "transfer_x15_y1",
            "transfer_x1_y15", "reset_zero", "reset_polarity", "reset_idle", "balance"} <= names


class Finished:
    def __init__(self, stdout, returncode=0):
        self.stdout, self.stderr, self.returncode = stdout, "", returncode


def test_run_deck_reads_the_figures(tmp_path, monkeypatch):
    text = (CASES / "a1_loop_config_log.txt").read_text()
    monkeypatch.setattr(spicerun.subprocess, "run", lambda *a, **k: Finished(text))
    values = spicerun.run_deck(tmp_path, "deck", ["pm", "ugf", "gain"])
    assert values == {"pm": pytest.approx(84.1972), "ugf": pytest.approx(2.924714e7),
                      "gain": pytest.approx(105.17817)}
    assert (tmp_path / "run.sp").read_text() == "deck"


def test_transient_fallback_is_an_error(tmp_path, monkeypatch):
    text = "Note: Transient op started\n" + (CASES / "a1_loop_config_log.txt").read_text()
    monkeypatch.setattr(spicerun.subprocess, "run", lambda *a, **k: Finished(text))
    with pytest.raises(spicerun.MeasureError, match="transient fallback"):
        spicerun.run_deck(tmp_path, "deck", ["pm"])


def test_transient_fallback_from_zero_volts(tmp_path, monkeypatch):
    log = (CASES / "a1_loop_config_log.txt").read_text()
    finished = "Note: Transient op started\nNote: Transient op finished successfully\n" + log
    monkeypatch.setattr(spicerun.subprocess, "run", lambda *a, **k: Finished(finished))
    values = spicerun.run_deck(tmp_path, "deck", ["pm"], zero_volt_start=True)
    assert values == {"pm": pytest.approx(84.1972)}
    unfinished = "Note: Transient op started\n" + log
    monkeypatch.setattr(spicerun.subprocess, "run", lambda *a, **k: Finished(unfinished))
    with pytest.raises(spicerun.MeasureError, match="did not finish"):
        spicerun.run_deck(tmp_path, "deck", ["pm"], zero_volt_start=True)


def test_failed_or_silent_run_is_an_error(tmp_path, monkeypatch):
    monkeypatch.setattr(spicerun.subprocess, "run", lambda *a, **k: Finished("", 1))
    with pytest.raises(spicerun.MeasureError, match="ngspice failed"):
        spicerun.run_deck(tmp_path, "deck", ["pm"])
    monkeypatch.setattr(spicerun.subprocess, "run", lambda *a, **k: Finished("pm = 70\n"))
    with pytest.raises(spicerun.MeasureError, match="gain"):
        spicerun.run_deck(tmp_path, "deck", ["pm", "gain"])


def test_missing_signoff_environment_fails(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", "/tmp")
    with pytest.raises(spicerun.MeasureError, match="SIGNOFF_HEADER"):
        spicerun.signoff_environment(["HEADER", "DIR"])
    assert a1_loop.main() == 2
