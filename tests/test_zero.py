import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import spicerun  # noqa: E402
import zero  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
LSB = zero.LSB
PROBE_FF = 25.64429


def comparator(threshold_lsb):
    calls = []

    def decide(v):
        calls.append(v)
        return v > threshold_lsb * LSB
    return decide, calls


class Ngspice:
    """Stands in for subprocess.run: a converter whose sign decision turns at threshold_lsb."""

    def __init__(self, threshold_lsb, probe=lambda run: PROBE_FF, log=None, returncode=0):
        self.threshold = threshold_lsb * LSB
        self.probe = probe
        self.log = log
        self.returncode = returncode
        self.vdiffs = []

    def __call__(self, args, **kwargs):
        deck = Path(args[-1]).read_text()
        vdiff = float(re.search(r"(?m)^\.param vdiff = (\S+)$", deck)[1])
        self.vdiffs.append(vdiff)
        level = 1.2 if vdiff > self.threshold else 1e-6
        text = self.log if self.log is not None else (
            f"dec_level           =  {level:.6e}\n"
            f"probe_ff = {self.probe(len(self.vdiffs)):.10e}\n")

        class Done:
            stdout, stderr, returncode = text, "", self.returncode
        return Done()


def run_bench(monkeypatch, tmp_path, ngspice):
    monkeypatch.setattr(spicerun.subprocess, "run", ngspice)
    for name, value in [("HEADER", "header.spice"), ("NETLIST", "cells.spice"),
                        ("DIR", str(tmp_path)), ("VDDD", "1.2")]:
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    return zero.main()


# SEARCH

@pytest.mark.parametrize("threshold_lsb", [0.02, -0.03, 0.055, -0.045, 0.003, 0.1, -0.1])
def test_search_finds_the_threshold_in_four_runs(threshold_lsb):
    decide, calls = comparator(threshold_lsb)
    found, widened = zero.search(decide)
    assert abs(found / LSB - threshold_lsb) <= 1 / 128
    assert widened == 0
    assert len(calls) == 4


def test_code_has_the_opposite_sign_of_the_threshold():
    decide, _ = comparator(0.1)
    found, _ = zero.search(decide)
    assert zero.code_at_vcm(found) == pytest.approx(-0.1, abs=1 / 128)
    assert zero.code_at_vcm(-0.5 * LSB) == pytest.approx(0.5)


@pytest.mark.parametrize("threshold_lsb, widened, runs",
                         [(0.2, 1, 9), (-0.2, 1, 9), (-0.3, 1, 9), (1.5, 2, 15),
                          (-1.5, 2, 15), (3.0, 3, 22), (-3.4, 3, 22)])
def test_threshold_beyond_the_bracket_widens_it(threshold_lsb, widened, runs):
    decide, calls = comparator(threshold_lsb)
    found, times = zero.search(decide)
    assert abs(found / LSB - threshold_lsb) <= 1 / 128
    assert times == widened
    assert len(calls) == runs


@pytest.mark.parametrize("threshold_lsb", [3.9, -3.9])
def test_threshold_beyond_every_widening_is_an_error(threshold_lsb):
    decide, calls = comparator(threshold_lsb)
    with pytest.raises(spicerun.MeasureError, match="never turned"):
        zero.search(decide)
    assert len(calls) == 22


# BENCH

def test_bench_prints_code_and_step(monkeypatch, tmp_path, capsys):
    ngspice = Ngspice(0.03)
    assert run_bench(monkeypatch, tmp_path, ngspice) == 0
    values = spicerun.parse_figures(capsys.readouterr().out,
                                    ["code_lsb", "step_lsb", "offset_mv", "probe_ff", "widened", "runs"])
    assert values["code_lsb"] == pytest.approx(-0.03, abs=1 / 128)
    assert values["step_lsb"] == 1 / 64
    assert values["offset_mv"] == pytest.approx(0.03 * 7.8125, abs=7.8125 / 128)
    assert values["probe_ff"] == pytest.approx(PROBE_FF)
    assert values["widened"] == 0
    assert values["runs"] == 4 == len(ngspice.vdiffs)


def test_bench_says_when_it_widened(monkeypatch, tmp_path, capsys):
    assert run_bench(monkeypatch, tmp_path, Ngspice(-0.8)) == 0
    values = spicerun.parse_figures(capsys.readouterr().out, ["code_lsb", "widened", "runs"])
    assert values["code_lsb"] == pytest.approx(0.8, abs=1 / 128)
    assert values["widened"] == 2
    assert values["runs"] == 15


def test_deck_reads_the_draw_on_its_own_probe():
    deck = zero.DECK.format(vdiff=0.0, header="header.spice", netlist="cells.spice", root="/root")
    assert re.findall(r"@\w\.([\w.]+)\[", deck) == ["xprobe.c1"]
    assert re.search(r"(?m)^xprobe probe_top probe_bottom cap_cmim ", deck)
    assert re.search(r"(?m)^\.option klu$", deck)


def test_changed_draw_fails_the_sample(monkeypatch, tmp_path, capsys):
    ngspice = Ngspice(0.1, probe=lambda run: PROBE_FF + 0.01 * (run == 3))
    assert run_bench(monkeypatch, tmp_path, ngspice) == 1
    assert "changed" in capsys.readouterr().err
    assert len(ngspice.vdiffs) == 3


def test_failed_simulation_fails_the_sample(monkeypatch, tmp_path, capsys):
    assert run_bench(monkeypatch, tmp_path, Ngspice(0.1, returncode=1)) == 1
    output = capsys.readouterr()
    assert "ngspice failed" in output.err
    assert "code_lsb" not in output.out


def test_logic_without_ports_fails_the_sample(monkeypatch, tmp_path, capsys):
    log = ("Instance: a.xlogic.actrl   Message: Warning: mismatched XSPICE/co-simulator"
           " input counts: 13/0.\ndec_level = 3.3e-10\nprobe_ff = 25.6\n")
    assert run_bench(monkeypatch, tmp_path, Ngspice(0.1, log=log)) == 1
    output = capsys.readouterr()
    assert "without its ports" in output.err
    assert "code_lsb" not in output.out


def test_step_links_the_logic_under_a_lower_case_name(monkeypatch, tmp_path, capsys):
    root = tmp_path / "Clone"
    root.mkdir()
    monkeypatch.chdir(root)
    assert run_bench(monkeypatch, tmp_path, Ngspice(0.1)) == 0
    link = tmp_path / "step0" / "albite_ctrl.vvp"
    assert link.is_symlink()
    assert link.readlink() == root / "build/rtl/albite_ctrl.vvp"
    deck = (tmp_path / "step0" / "run.sp").read_text()
    assert 'sim_args=["albite_ctrl.vvp"]' in deck


@pytest.mark.parametrize("log, message", [
    ("dec_level = 1.2\n", "not printed: probe_ff"),
    ("dec_level = 1.2.3e\nprobe_ff = 25.6\n", "unparsed"),
])
def test_missing_or_garbled_value_fails_the_sample(monkeypatch, tmp_path, capsys, log, message):
    assert run_bench(monkeypatch, tmp_path, Ngspice(0.1, log=log)) == 1
    output = capsys.readouterr()
    assert message in output.err
    assert "code_lsb" not in output.out


def test_parse_takes_a_step_log():
    text = (CASES / "zero_step_log.txt").read_text()
    values = spicerun.parse_figures(text, ["dec_level", "probe_ff"])
    assert values["dec_level"] == pytest.approx(1.199993)
    assert values["probe_ff"] == pytest.approx(25.6224)
