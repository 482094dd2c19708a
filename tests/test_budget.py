import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "budget"))
import budget  # noqa: E402

PARAMETERS = Path(__file__).resolve().parents[1] / "budget" / "parameters.toml"
CASES = Path(__file__).resolve().parent / "cases"


def ideal_parameters():
    p = budget.load_parameters(PARAMETERS)
    p.update(gain_db=400.0, mim_mismatch=0.0, reset_charge_fc=0.0, hold_residue_mv=0.0,
             hold_residue_mv_3sigma=0.0, offset_mv_3sigma=0.0, parasitic_coupling_lsb=0.0,
             gbw_mhz=1e6)
    return p


def test_ideal_circuit_has_no_error():
    p = ideal_parameters()
    for vector in budget.VECTORS.values():
        assert budget.terms(p, *vector).total == pytest.approx(0.0, abs=1e-9)


def test_gain_term_at_fifteen_to_one():
    p = ideal_parameters()
    p["gain_db"] = 84.0
    p["sn_parasitic_units"] = 0.5
    t = budget.terms(p, +1, 15, 1, 127 / 128 / 15)
    gain = 10 ** (84 / 20)
    expected = -127 * (16.5 - (127.5 * 25e-15 + 128 * 25e-15 + p["zft_parasitic_pf"] * 1e-12)
                       / (128 * 25e-15)) / gain
    assert t.gain == pytest.approx(expected, rel=0.01)
    assert t.gain < 0  # a low Vx reads the code low


def test_gain_term_changes_sign_when_y_is_large():
    p = ideal_parameters()
    p["gain_db"] = 84.0
    assert budget.terms(p, +1, 15, 1, 0.06).gain < 0
    assert budget.terms(p, +1, 1, 15, -1.3).gain > 0


def test_injection_term_sign_and_size():
    p = ideal_parameters()
    p["reset_charge_fc"] = 0.5
    t = budget.terms(p, +1, 1, 1, 0.4)
    lsb = 1.0 / 128
    assert t.injection == pytest.approx((-0.5e-15 / 700e-15 + 0.5e-15 / 3.2e-12) / lsb, rel=1e-6)
    assert t.injection < 0


def test_mismatch_three_sigma_of_one_unit():
    p = ideal_parameters()
    p["mim_mismatch"] = 0.01
    t = budget.terms(p, +1, 1, 1, 127 / 128)
    unit = 0.01 / math.sqrt(700 / 1.5)
    assert t.mismatch_xy_3s == pytest.approx(3 * 127 * unit * math.sqrt(2), rel=1e-6)


def test_worst_picks_the_largest_in_either_order():
    small = budget.Terms(0.1, 0, 0, 0, 0, 0, 0, 0)
    large = budget.Terms(-0.3, 0, 0, 0, 0, 0, 0, 0)
    assert budget.worst({"a": small, "b": large}) == "b"
    assert budget.worst({"b": large, "a": small}) == "b"


def test_unit_capacitor_follows_the_bound():
    p = budget.load_parameters(PARAMETERS)
    unit = budget.smallest_unit(p)
    assert 300 <= unit <= 1500
    p["cu_xy_ff"] = unit
    assert all(budget.terms(p, *v).total <= budget.LSB_BOUND for v in budget.VECTORS.values())


def test_missing_parameter_fails():
    with pytest.raises(budget.ParameterError, match="gain_db"):
        budget.load_parameters(CASES / "budget_missing_gain.toml")


def test_garbled_parameter_fails():
    with pytest.raises(budget.ParameterError, match="not a number"):
        budget.load_parameters(CASES / "budget_garbled.toml")


def test_missing_file_fails(tmp_path):
    with pytest.raises(budget.ParameterError):
        budget.load_parameters(tmp_path / "absent.toml")
    assert budget.main([str(tmp_path / "absent.toml")]) == 2
