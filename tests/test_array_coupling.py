import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import array_coupling  # noqa: E402
import spicerun  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
TOP = r"sn|xtop\d"
BOTTOM = r"xbot\d|vin"


def capacitors():
    return array_coupling.plain_capacitors((CASES / "coupling_netlist.spice").read_text())


def test_values_and_units():
    assert array_coupling.capacitance("120a") == pytest.approx(120e-18)
    assert array_coupling.capacitance("0.25f") == pytest.approx(0.25e-15)
    assert array_coupling.capacitance("1.5e-17") == pytest.approx(15e-18)
    assert array_coupling.capacitance("2fF") == pytest.approx(2e-15)


def test_garbled_value_fails():
    with pytest.raises(spicerun.MeasureError, match="unparsed"):
        array_coupling.capacitance("1.2.3f")
    with pytest.raises(spicerun.MeasureError, match="unparsed"):
        array_coupling.plain_capacitors("C0 a b lots\n")


def test_short_line_fails():
    with pytest.raises(spicerun.MeasureError, match="too short"):
        array_coupling.plain_capacitors("C0 a b\n")


def test_mim_units_and_ground_stay_out():
    nets = {(a, b) for a, b, _ in capacitors()}
    assert ("xtop0", "xbot0") not in nets
    assert ("xtop1", "VSS") in nets


def test_coupling_sums_both_orders_and_skips_top_to_top():
    total, per_net = array_coupling.coupling(capacitors(), TOP, BOTTOM)
    # SN-xbot1 120 aF, xbot0-xtop0 250 aF, xtop1-xbot0 40 aF, VIN-SN 15 aF; SN-xtop1 is top to top
    assert total == pytest.approx(425e-18)
    assert per_net["SN"] == pytest.approx(135e-18)
    assert per_net["xtop0"] == pytest.approx(250e-18)
    assert per_net["xtop1"] == pytest.approx(40e-18)


def test_own_plates_left_out():
    total, per_net = array_coupling.coupling(capacitors(), TOP, BOTTOM, skip_own=True)
    # xbot0-xtop0 is that bit's capacitor; xtop1-xbot0 stays
    assert total == pytest.approx(175e-18)
    assert "xtop0" not in per_net
    assert per_net["xtop1"] == pytest.approx(40e-18)
    assert array_coupling.own_plates("ytop3", "ybot3")
    assert not array_coupling.own_plates("ytop3", "xbot3")
    assert not array_coupling.own_plates("SN", "VIN")


def test_worst_net_in_either_order():
    assert array_coupling.worst({"a": 1.0, "b": 3.0}) == "b"
    assert array_coupling.worst({"b": 3.0, "a": 1.0}) == "b"
    with pytest.raises(spicerun.MeasureError):
        array_coupling.worst({})


def test_missing_netlist_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    monkeypatch.setattr(sys, "argv", ["array_coupling", "--top", TOP, "--bottom", BOTTOM])
    assert array_coupling.main() == 1


def test_netlist_without_parasitics_fails(tmp_path, monkeypatch):
    netlist = tmp_path / "plain.spice"
    netlist.write_text(".subckt a SN\nX0 SN b cap_cmim w=1u l=1u\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setattr(sys, "argv", ["array_coupling", "--top", TOP, "--bottom", BOTTOM])
    assert array_coupling.main() == 1


def test_whole_run_prints_the_total(monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CASES / "coupling_netlist.spice"))
    monkeypatch.setattr(sys, "argv", ["array_coupling", "--top", TOP, "--bottom", BOTTOM,
                                      "--require", "xbot1"])
    assert array_coupling.main() == 0
    out = capsys.readouterr().out
    assert "coupling_af = 425.00" in out
    assert "worst_net_af = 250.00" in out
