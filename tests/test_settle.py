import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import settle  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def exponential(start, step, tau, stop, base=1.5, points=4000):
    times = [stop * k / points for k in range(points + 1)]
    values = [base if t < start else base + step * (1 - math.exp(-(t - start) / tau))
              for t in times]
    return times, values


def test_first_order_step_settles_at_tau_log_step_over_band():
    tau = 40e-9
    times, values = exponential(1e-6, 0.98, tau, 2e-6)
    found = settle.settle_time(times, values, 1e-6, 1.99e-6)
    expected = tau * math.log(0.98 / settle.BAND)
    assert found == pytest.approx(expected, rel=0.02)


def test_falling_step_settles_alike():
    tau = 40e-9
    times, values = exponential(1e-6, -0.98, tau, 2e-6)
    found = settle.settle_time(times, values, 1e-6, 1.99e-6)
    assert found == pytest.approx(tau * math.log(0.98 / settle.BAND), rel=0.02)


def test_a_slower_loop_takes_longer():
    fast = settle.settle_time(*exponential(1e-6, 0.5, 20e-9, 2e-6), 1e-6, 1.99e-6)
    slow = settle.settle_time(*exponential(1e-6, 0.5, 40e-9, 2e-6), 1e-6, 1.99e-6)
    assert slow == pytest.approx(2 * fast, rel=0.03)


def test_final_before_event_is_an_error():
    times, values = exponential(1e-6, 0.5, 20e-9, 2e-6)
    with pytest.raises(settle.MeasureError):
        settle.settle_time(times, values, 1.5e-6, 1.2e-6)


def test_worst_in_either_order():
    assert settle.worst({"a": 1e-7, "b": 3e-7}) == "b"
    assert settle.worst({"b": 3e-7, "a": 1e-7}) == "b"


def test_reads_a_wrdata_file():
    times, values = settle.read_wave(CASES / "settle_o1.txt")
    assert times[0] == 0.0 and values[-1] == pytest.approx(1.5)


def test_garbled_and_missing_waves_fail(tmp_path):
    with pytest.raises(settle.MeasureError, match="unparsed"):
        settle.read_wave(CASES / "settle_garbled.txt")
    with pytest.raises(settle.MeasureError, match="cannot read"):
        settle.read_wave(tmp_path / "absent.txt")
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(settle.MeasureError, match="no waveform"):
        settle.read_wave(tmp_path / "empty.txt")
