import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import conversions  # noqa: E402
import model_records  # noqa: E402
import parameters  # noqa: E402
from spicerun import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
LSB = 1.0 / 128
UNIT = (parameters.spice_number("21.6u"), parameters.spice_number("21.6u"))


def ladder_edges(widths):
    """Transitions into codes -126 to 127 where code c is widths[c] LSB wide (1 elsewhere)."""
    edges, level = {}, -126.5 * LSB
    for code in range(-126, 128):
        edges[code] = level
        level += widths.get(code, 1.0) * LSB
    return edges


# LINEARITY TABLE

def test_table_of_one_wide_code():
    rows, (dnl, dnl_code), (inl, inl_code) = model_records.linearity_table(
        ladder_edges({10: 1.3}), LSB)
    mean = 253.3 / 253
    by_code = {row[0]: row for row in rows}
    assert len(rows) == 254
    assert by_code[10][2] == pytest.approx(1.3 / mean - 1.0, abs=1e-9)
    assert by_code[9][2] == pytest.approx(1.0 / mean - 1.0, abs=1e-9)
    assert by_code[127][2] is None
    assert by_code[10][3] == pytest.approx(136 / mean - 136, abs=1e-9)     # -0.161
    assert by_code[11][3] == pytest.approx(137.3 / mean - 137, abs=1e-9)   # +0.138
    assert by_code[-126][3] == pytest.approx(0.0) and by_code[127][3] == pytest.approx(0.0)
    assert by_code[11][1] == pytest.approx(10.8)
    assert (dnl_code, inl_code) == (10, 10)
    assert dnl == pytest.approx(1.3 / mean - 1.0, abs=1e-9)
    assert inl == pytest.approx(136 - 136 / mean, abs=1e-9)


@pytest.mark.parametrize("wide, narrow, worst_code", [(1.4, 0.8, 10), (1.2, 0.6, 20)])
def test_table_picks_the_worst_code_either_way(wide, narrow, worst_code):
    edges = ladder_edges({10: wide, 20: narrow})
    _, (dnl, code), _ = model_records.linearity_table(edges, LSB)
    assert code == worst_code
    assert (dnl, code) == pytest.approx(conversions.dnl(edges))


def test_a_missing_transition_or_short_table_fails():
    edges = ladder_edges({})
    edges[127] = None
    with pytest.raises(conversions.ModelError, match="127"):
        model_records.linearity_table(edges, LSB)
    with pytest.raises(conversions.ModelError):
        model_records.linearity_table({0: 0.0, 1: LSB}, LSB)


def test_table_file_has_four_columns_and_nan_at_the_end_code(tmp_path):
    rows, _, _ = model_records.linearity_table(ladder_edges({}), LSB)
    path = tmp_path / "transfer.txt"
    model_records.write_table(path, rows, LSB, "test")
    data = [line.split() for line in path.read_text().splitlines() if not line.startswith("#")]
    assert len(data) == 254 and all(len(fields) == 4 for fields in data)
    assert data[0][:2] == ["-0.988281250", "-126"]
    assert data[-1][2] == "nan"


# MISMATCH DRAWS

class FixedGauss:
    def __init__(self, value):
        self.value = value

    def gauss(self, mean, sigma):
        return self.value


def test_each_unit_draws_once_at_the_kit_sigma():
    values = {"cx0": 703.0, "cx1": 1400.0, "cp_sn": 10.0}
    units = {"cx0": [UNIT], "cx1": [UNIT, UNIT]}
    drawn = model_records.mismatch_draw(values, units, {UNIT: 700e-15}, FixedGauss(-2.0))
    step = 700.0 * 0.01 / 21.6
    assert drawn["cx0"] == pytest.approx(703.0 - 2 * step)
    assert drawn["cx1"] == pytest.approx(1400.0 - 4 * step)
    assert drawn["cp_sn"] == 10.0
    assert values["cx0"] == 703.0


def test_a_draw_without_a_size_or_parameter_fails():
    with pytest.raises(MeasureError, match="size"):
        model_records.mismatch_draw({"cx0": 700.0}, {"cx0": [UNIT]}, {}, FixedGauss(1.0))
    with pytest.raises(MeasureError, match="cx0"):
        model_records.mismatch_draw({}, {"cx0": [UNIT]}, {UNIT: 700e-15}, FixedGauss(1.0))


def test_mim_units_by_bit():
    units = parameters.mim_units((CASES / "model_netlist.spice").read_text())
    assert len(units["cx1"]) == 2 and units["cx1"][0] == UNIT
    assert len(units["cf"]) == 2                    # either plate order
    assert units["cz0"] == [(parameters.spice_number("2.89u"),) * 2]
    assert sum(len(sizes) for sizes in units.values()) == 19   # the VSS dummy is left out


def test_a_bit_without_a_mim_fails():
    text = (CASES / "model_netlist.spice").read_text().replace(
        "X4 xtop3 xbot3 cap_cmim l=21.6u w=21.6u", "C9 xtop3 xbot3 700f")
    with pytest.raises(MeasureError, match="cx3"):
        parameters.mim_units(text)


def test_spread_of_known_draws():
    mean, sigma, three = model_records.spread([1.0, 2.0, 3.0, 4.0, 5.0])
    assert mean == pytest.approx(3.0)
    assert sigma == pytest.approx(1.5811388)
    assert three == pytest.approx(3.0 + 3 * 1.5811388)
    with pytest.raises(conversions.ModelError):
        model_records.spread([0.25])


def test_worst_draw_either_way():
    assert model_records.worst_draw([0.25, 0.75, 0.5]) == 1
    assert model_records.worst_draw([0.75, 0.25]) == 0
    assert model_records.worst_draw([0.5, 0.25, 0.5]) == 0
    with pytest.raises(conversions.ModelError):
        model_records.worst_draw([])


def test_coarse_grid_stays_a_quarter_code_off_every_edge():
    grid = model_records.coarse_grid()
    assert len(grid) == 860
    for vector in grid:
        ideal = conversions.ideal_code(*vector)
        assert abs(ideal - round(ideal)) == pytest.approx(0.25)
        assert abs(vector[3]) <= 1.5


# EDGES NEAR THE VECTORS

def test_nearest_edges_of_the_vectors():
    edges = {number: model_records.nearest_edge(*conversions.VECTORS[number])
             for number in conversions.VECTORS}
    assert edges == {1: 63.5, 2: 126.5, 3: 125.5, 4: 11.5, 5: 124.5, 6: 0.5, 7: 1.5, 8: 126.5}
    for number in (3, 5):
        edge, _, ramp = model_records.edge_ramp(conversions.VECTORS[number])
        middle = conversions.ideal_code(*ramp[model_records.EDGE_STEPS])
        assert middle == pytest.approx(-edge, abs=1e-6)


def ramp_codes(low, high, above):
    """Codes of a ramp that turn from low to high at index above."""
    length = 2 * model_records.EDGE_STEPS + 1
    return [low if index < above else high for index in range(length)]


@pytest.mark.parametrize("number, low, high", [(2, 126, 127), (3, -125, -126), (5, -124, -125)])
def test_edge_shift_in_either_direction(number, low, high):
    edge, direction, _ = model_records.edge_ramp(conversions.VECTORS[number])
    sign = conversions.VECTORS[number][0]
    steps = model_records.EDGE_STEPS
    late = model_records.edge_shift(edge, direction, sign, ramp_codes(low, high, steps + 10))
    early = model_records.edge_shift(edge, direction, sign, ramp_codes(low, high, steps - 6))
    assert late == pytest.approx(9.5 / 64)
    assert early == pytest.approx(-6.5 / 64)


def test_an_edge_off_its_ramp_or_crossed_twice_fails():
    edge, direction, _ = model_records.edge_ramp(conversions.VECTORS[2])
    steps = model_records.EDGE_STEPS
    with pytest.raises(conversions.ModelError, match="outside"):
        model_records.edge_shift(edge, direction, 0, ramp_codes(126, 126, 0))
    codes = ramp_codes(126, 127, steps)
    codes[steps + 5] = 126
    with pytest.raises(conversions.ModelError, match="3 times"):
        model_records.edge_shift(edge, direction, 0, codes)
    with pytest.raises(conversions.ModelError, match="ramp has"):
        model_records.edge_shift(edge, direction, 0, codes[:-1])
