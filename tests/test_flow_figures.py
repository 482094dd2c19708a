import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
import figures  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def run(drc, checks, capsys):
    code = figures.main(["--drc", str(CASES / drc), "--checks", str(CASES / checks)])
    out = capsys.readouterr()
    printed = {}
    for line in out.out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            printed[name] = float(value)
    return code, printed, out


# DRC REPORT

def test_two_markers_are_counted():
    assert figures.count_drc(case("drc_two.rpt")) == 2


def test_an_empty_report_has_no_marker():
    assert figures.count_drc(case("drc_empty.rpt")) == 0


@pytest.mark.parametrize("name", ["drc_garbled.rpt", "drc_no_box.rpt"])
def test_a_garbled_report_fails(name):
    with pytest.raises(figures.FigureError):
        figures.count_drc(case(name))


# SLACK

def test_known_log_gives_its_slacks_and_counts(capsys):
    code, printed, _ = run("drc_two.rpt", "checks_slow_worst.log", capsys)
    assert code == 0
    assert printed["setup_slack_ns"] == pytest.approx(8.3106)
    assert printed["hold_slack_ns"] == pytest.approx(0.1367)
    assert printed["setup_slack_fast_ns"] == pytest.approx(9.1563)
    assert printed["route_violations"] == 3     # two markers and one antenna
    assert printed["cells"] == 698
    assert printed["switch_outputs_buf_2"] == 35


def test_worst_is_taken_whichever_corner_holds_it(capsys):
    _, slow_first, _ = run("drc_empty.rpt", "checks_slow_worst.log", capsys)
    _, fast_first, _ = run("drc_empty.rpt", "checks_fast_worst.log", capsys)
    assert slow_first["hold_slack_ns"] == pytest.approx(0.1367)
    assert fast_first["hold_slack_ns"] == pytest.approx(0.1367)
    assert slow_first["setup_slack_ns"] == pytest.approx(8.3106)
    assert fast_first["setup_slack_ns"] == pytest.approx(-0.25)


def test_worst_picks_the_least_in_both_orders():
    assert figures.worst({"slow": -0.2, "fast": 0.3}) == (-0.2, "slow")
    assert figures.worst({"slow": 0.3, "fast": -0.2}) == (-0.2, "fast")


@pytest.mark.parametrize("name", ["checks_no_fast_hold.log", "checks_garbled_slack.log",
                                  "checks_unconstrained.log"])
def test_a_missing_or_garbled_log_fails(name, capsys):
    code, printed, out = run("drc_empty.rpt", name, capsys)
    assert code == 1
    assert "setup_slack_ns" not in printed
    assert "flow figures:" in out.err


def test_a_missing_log_fails(capsys):
    code = figures.main(["--drc", str(CASES / "drc_empty.rpt"),
                         "--checks", str(CASES / "absent.log")])
    assert code == 1
    assert "cannot read" in capsys.readouterr().err


# SWITCH DRIVERS

def test_a_switch_output_on_another_cell_fails(capsys):
    code, printed, out = run("drc_empty.rpt", "checks_wrong_driver.log", capsys)
    assert code == 1
    assert printed["switch_outputs_buf_2"] == 33
    assert "zmove[5] is driven by sg13g2_buf_4" in out.err
    assert "hold is driven by none" in out.err


def test_a_switch_output_without_driver_fails(capsys):
    code, _, out = run("drc_empty.rpt", "checks_missing_driver.log", capsys)
    assert code == 1
    assert "fo1 has no driver line" in out.err


def test_the_switch_list_has_every_bit():
    ports = figures.switch_ports()
    assert len(ports) == 35
    assert "zmove[7]" in ports and "zmove[8]" not in ports and "xin[3]" in ports
    assert "hold_neg" in ports and "store" in ports
