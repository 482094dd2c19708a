import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import spicerun  # noqa: E402
import transitions  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
LSB = transitions.LSB


class Converter:
    """Stands in for subprocess.run: an ideal rounding converter, offset by offset_lsb."""

    def __init__(self, offset_lsb):
        self.offset = offset_lsb
        self.vdiffs = []

    def __call__(self, args, **kwargs):
        deck = Path(args[-1]).read_text()
        vdiff = float(re.search(r"(?m)^\.param vdiff = (\S+)$", deck)[1])
        self.vdiffs.append(vdiff)
        value = vdiff / LSB + self.offset
        code = int(abs(value) + 0.5) * (1 if value >= 0 else -1)

        class Done:
            stdout, stderr, returncode = f"code = {code}\n", "", 0
        return Done()


def run_bench(monkeypatch, tmp_path, converter):
    monkeypatch.setattr(spicerun.subprocess, "run", converter)
    monkeypatch.chdir(ROOT)
    for name, value in [("HEADER", "header.spice"), ("NETLIST", "cells.spice"),
                        ("DIR", str(tmp_path))]:
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    return transitions.main()


def test_deck_takes_the_vector_and_keeps_the_conversion():
    template = (ROOT / "benches/convert.sp").read_text()
    deck = transitions.conversion_deck(template, 3.5e-3, "h.spice", "n.spice", "/root")
    assert re.findall(r"(?m)^\.param vdiff = (\S+)$", deck) == ["3.500000000e-03"]
    assert re.search(r"(?m)^\.param xmag = 1$", deck) and re.search(r"(?m)^\.param ymag = 1$", deck)
    assert "vector == 2" not in deck
    assert deck.splitlines()[1:3] == [".include h.spice", ".include n.spice"]
    assert 'sim_args=["albite_ctrl.vvp"]' in deck
    assert "$ROOT" not in deck and "tran 2n 11.3u" in deck


def test_template_without_its_vectors_fails():
    with pytest.raises(spicerun.MeasureError, match="VECTORS"):
        transitions.conversion_deck("title\n.param vdiff = 1\n.end\n", 0.0, "h", "n", "/root")


@pytest.mark.parametrize("offset_lsb", [0.1, -0.1])
def test_transitions_follow_the_offset(monkeypatch, tmp_path, capsys, offset_lsb):
    assert run_bench(monkeypatch, tmp_path, Converter(offset_lsb)) == 0
    values = spicerun.parse_figures(capsys.readouterr().out,
                                    ["positive_lsb", "negative_lsb", "positive_error_lsb",
                                     "negative_error_lsb", "step_lsb"])
    assert values["positive_lsb"] == pytest.approx(0.5 - offset_lsb, abs=1 / 64)
    assert values["negative_lsb"] == pytest.approx(-0.5 - offset_lsb, abs=1 / 64)
    assert values["positive_error_lsb"] == pytest.approx(-offset_lsb, abs=1 / 64)
    assert values["negative_error_lsb"] == pytest.approx(-offset_lsb, abs=1 / 64)


def test_failed_conversion_fails_the_bench(monkeypatch, tmp_path, capsys):
    def broken(args, **kwargs):
        class Done:
            stdout, stderr, returncode = "", "", 1
        return Done()
    assert run_bench(monkeypatch, tmp_path, broken) == 1
    assert "ngspice failed" in capsys.readouterr().err
