import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import pllbench  # noqa: E402
import wake  # noqa: E402


def tank(start=30e-9, rise=5e-9, stop=150e-9, step=10e-12, amplitude=0.8):
    """4 GHz tone whose amplitude grows exponentially from start and saturates."""
    t = np.arange(0, stop, step)
    envelope = amplitude / (1 + np.exp(-(t - start) / rise * 2))
    return t, envelope * np.sin(2 * np.pi * 4e9 * t)


def test_start_time_of_a_known_envelope():
    # the logistic envelope reaches 90 % of its final value 1.1 rise times after its midpoint,
    # 25.5 ns after the 10 ns begin
    t, v = tank()
    start, final = wake.start_time(t, v, 10e-9)
    assert final == pytest.approx(1.6, rel=0.02)
    assert start == pytest.approx(20e-9 + 5.5e-9, abs=2.5e-9)


def test_later_start_reads_later():
    t, v = tank(start=60e-9)
    early, _ = wake.start_time(*tank(start=30e-9), 10e-9)
    late, _ = wake.start_time(t, v, 10e-9)
    assert late - early == pytest.approx(30e-9, abs=2.5e-9)


def test_unsettled_or_dead_oscillator_fails():
    t, v = tank(start=140e-9)
    with pytest.raises(pllbench.MeasureError):
        wake.start_time(t, v, 10e-9)
    with pytest.raises(pllbench.MeasureError):
        wake.start_time(t, np.zeros_like(t), 10e-9)
    bad = v.copy()
    bad[5] = np.nan
    with pytest.raises(pllbench.MeasureError):
        wake.envelope(t, bad, 2e-9)


def test_settle_time():
    t = np.linspace(0, 100e-9, 10001)
    v = 1.0 - 0.1 * np.exp(-t / 10e-9)
    # within 5 mV of the end once 0.1 exp(-t / 10 ns) < 5 mV, near 30 ns, rounded up to a 4 ns window
    assert wake.settle_time(t, v, 0.0, 100e-9, 5e-3) == pytest.approx(32e-9, abs=0.1e-9)


def test_settle_time_ignores_short_kicks():
    t = np.linspace(0, 100e-9, 10001)
    v = np.ones_like(t)
    v[(t % 8e-9) < 0.2e-9] += 0.02
    assert wake.settle_time(t, v, 0.0, 100e-9, 5e-3) == 0.0
    with pytest.raises(pllbench.MeasureError):
        wake.settle_time(t, v, 0.0, 5e-9, 5e-3)
