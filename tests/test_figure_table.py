import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc"))
import figure_table as figures  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "figures"


def datasheet(tmp_path):
    path = tmp_path / "datasheet.md"
    path.write_text(f"# Datasheet\n\n{figures.BEGIN}\nstale table\n{figures.END}\n\nafter\n")
    return path


def test_table_takes_the_worst_at_each_corner(tmp_path):
    path = datasheet(tmp_path)
    figures.main(["figures.py", str(path), "run X", str(CASES / "rows.toml"),
                  "--values", str(CASES / "values.csv")])
    text = path.read_text()
    lines = {line.split(" | ")[0].strip("| "): line for line in text.splitlines() if line.startswith("| ")}
    assert "| >= 66 | 101.5 | 100.2 |  |  | dB | extracted op-amps and arrays |" in lines["gain"]
    assert "| <= 1 | 0.5 |  |  | 0.25 | LSB | extracted op-amps and arrays |" in lines["error"]
    assert "| >= -0.5 and <= 0.5 (mean of 16) | -0.3 |" in lines["mean"]
    assert "| not measured |" in lines["dnl"] and "model, extracted blocks" in lines["dnl"]
    assert "stale table" not in text and text.endswith("after\n") and "run X" in text


@pytest.mark.parametrize("numbers, row, expected", [
    ([1.0, 2.0], {"max": 3}, 2.0), ([2.0, 1.0], {"max": 3}, 2.0),
    ([1.0, 2.0], {"min": 0}, 1.0), ([2.0, 1.0], {"min": 0}, 1.0),
    ([-0.4, 0.1], {"min": -0.5, "max": 0.5}, -0.4), ([0.1, -0.4], {"min": -0.5, "max": 0.5}, -0.4),
])
def test_worst_in_both_orders(numbers, row, expected):
    assert figures.worst(row, numbers) == expected


def test_garbled_value_fails(tmp_path):
    bad = tmp_path / "values.csv"
    bad.write_text("row,where,value,unit,netlist\ngain,typical,fast,dB,schematic\n")
    with pytest.raises(SystemExit, match="unparsed"):
        figures.values_of([bad])


def test_missing_markers_fail(tmp_path):
    path = tmp_path / "datasheet.md"
    path.write_text("# Datasheet\n")
    with pytest.raises(SystemExit, match="markers"):
        figures.main(["figures.py", str(path), "run X", str(CASES / "rows.toml"),
                      "--values", str(CASES / "values.csv")])
