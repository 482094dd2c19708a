import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import sh_loop  # noqa: E402
from spicerun import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def test_moves_exactly_the_store_and_hold_taps():
    text, ports, moved = sh_loop.open_copy((CASES / "sh_loop_netlist.spice").read_text())
    assert moved == 6
    assert ports[:4] == ["O1", "VCM", "AOUT", "FEEDBACK"] and ports[-1] == "VSS"
    lines = {line.split()[0]: line.split() for line in text.splitlines()[1:-1]}
    assert lines["X0"][1:5] == ["FEEDBACK", "STORE", "inn", "VSS"]
    assert lines["X1"][1:5] == ["inn", "STORE_B", "FEEDBACK", "VDDA"]
    assert lines["X3"][3] == "FEEDBACK" and lines["X5"][1] == "FEEDBACK"
    # the sink, the source, the resistor and the load on AOUT stay where they were
    assert lines["X6"][1] == "AOUT" and lines["X8"][1] == "AOUT"
    assert lines["X9"][2] == "AOUT" and lines["C0"][1] == "AOUT" and lines["C1"][1] == "AOUT"
    assert text.startswith(".subckt a3_sh_open O1 VCM AOUT FEEDBACK STORE")


def test_schematic_cell_has_six_taps():
    root = Path(__file__).resolve().parents[1]
    _, _, moved = sh_loop.open_copy((root / "cells" / "a3_sh.spice").read_text())
    assert moved == 6


def test_missing_cell_fails():
    with pytest.raises(MeasureError, match="no subcircuit a3_sh"):
        sh_loop.open_copy(".subckt other A B\nR1 A B 1k\n.ends\n")


def test_cell_without_ends_fails():
    text = (CASES / "sh_loop_netlist.spice").read_text().replace(".ends", "")
    with pytest.raises(MeasureError, match="no .ends"):
        sh_loop.open_copy(text)


def test_cell_without_taps_fails():
    text = (CASES / "sh_loop_netlist.spice").read_text()
    text = "\n".join(line for line in text.splitlines()
                     if not line.startswith(("X0", "X1", "X2", "X3", "X4", "X5")))
    with pytest.raises(MeasureError, match="no device"):
        sh_loop.open_copy(text)


def test_garbled_port_list_fails():
    text = (CASES / "sh_loop_netlist.spice").read_text().replace("HNEG HNEG_B\n+", "\n+")
    with pytest.raises(MeasureError, match="lacks the ports HNEG, HNEG_B"):
        sh_loop.open_copy(text)
