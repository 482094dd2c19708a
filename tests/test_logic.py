import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import logic  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
TB_LOG = (CASES / "logic_tb_log.txt").read_text()
RESET_LOG = (CASES / "logic_reset_log.txt").read_text()


def test_counts_from_logs():
    assert logic.count(TB_LOG, "failures") == 2
    assert logic.count(RESET_LOG, "reset_unknowns") == 3


@pytest.mark.parametrize("text", ["", "failures = two\n", "failures = 2.5\n", "failures = -1\n",
                                  "failures = 0\nfailures = 0\n", "failures =\n"])
def test_missing_garbled_or_repeated_count_fails(text):
    with pytest.raises(logic.LogicError):
        logic.count(text, "failures")


def test_plusargs(tmp_path):
    path = tmp_path / "nominal.args"
    path.write_text("+cf=3200\n\n+a1_gain_db=84\n")
    assert logic.read_plusargs(path) == ["+cf=3200", "+a1_gain_db=84"]
    with pytest.raises(logic.LogicError):
        logic.read_plusargs(CASES / "logic_garbled.args")
    with pytest.raises(logic.LogicError):
        logic.read_plusargs(tmp_path / "absent.args")
    (tmp_path / "empty.args").write_text("\n")
    with pytest.raises(logic.LogicError):
        logic.read_plusargs(tmp_path / "empty.args")


class Icarus:
    """Stands in for subprocess.run: iverilog builds, vvp prints the given logs."""

    def __init__(self, reset_log=RESET_LOG, tb_log=TB_LOG, build_code=0, run_code=0):
        self.logs = {"albite_ctrl_reset_tb": reset_log, "albite_ctrl_tb": tb_log}
        self.build_code = build_code
        self.run_code = run_code
        self.plusargs = {}

    def __call__(self, args, **kwargs):
        if args[0] == "iverilog":
            return subprocess.CompletedProcess(args, self.build_code, "", "")
        name = Path(args[2]).stem
        self.plusargs[name] = args[3:]
        return subprocess.CompletedProcess(args, self.run_code, self.logs[name], "")


def run(monkeypatch, tmp_path, icarus, *extra):
    args = tmp_path / "model.args"
    args.write_text("+cf=3200\n")
    monkeypatch.setattr(logic.subprocess, "run", icarus)
    return logic.main([str(tmp_path / "run"), "--model", str(logic.CONTROL), "--args", str(args),
                       *extra])


def test_bench_prints_both_counts_once(monkeypatch, tmp_path, capsys):
    icarus = Icarus()
    assert run(monkeypatch, tmp_path, icarus) == 0
    out = capsys.readouterr().out
    assert out.count("failures = ") == 1 and "failures = 2\n" in out
    assert out.count("reset_unknowns = ") == 1 and "reset_unknowns = 3\n" in out
    assert "FAIL Sc opened" in out
    assert icarus.plusargs == {"albite_ctrl_reset_tb": [], "albite_ctrl_tb": ["+cf=3200"]}


def test_strict_fails_on_either_count(monkeypatch, tmp_path):
    assert run(monkeypatch, tmp_path, Icarus(), "--strict") == 1
    clean_tb = TB_LOG.replace("failures = 2", "failures = 0")
    assert run(monkeypatch, tmp_path, Icarus(tb_log=clean_tb), "--strict") == 1
    clean_reset = RESET_LOG.replace("reset_unknowns = 3", "reset_unknowns = 0")
    assert run(monkeypatch, tmp_path, Icarus(reset_log=clean_reset), "--strict") == 1
    assert run(monkeypatch, tmp_path, Icarus(clean_reset, clean_tb), "--strict") == 0


def test_model_error_counts_as_failure(monkeypatch, tmp_path, capsys):
    log = "ERROR: model/albite_model.sv:168: albite_model: bottom plate driven from two levels\n" + TB_LOG
    assert run(monkeypatch, tmp_path, Icarus(tb_log=log)) == 0
    assert "failures = 3\n" in capsys.readouterr().out


@pytest.mark.parametrize("icarus", [Icarus(build_code=1), Icarus(run_code=1),
                                    Icarus(tb_log=TB_LOG.replace("failures = 2", "")),
                                    Icarus(reset_log="")])
def test_build_run_or_missing_line_fails(monkeypatch, tmp_path, capsys, icarus):
    assert run(monkeypatch, tmp_path, icarus) == 1
    out = capsys.readouterr().out
    assert "failures = " not in out and "reset_unknowns = " not in out


def test_missing_model_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(logic.subprocess, "run", Icarus())
    args = tmp_path / "model.args"
    args.write_text("+cf=3200\n")
    assert logic.main([str(tmp_path / "run"), "--model", str(tmp_path / "absent.sv"),
                       "--args", str(args)]) == 1
