import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import pllbench  # noqa: E402
import standby  # noqa: E402

VDD = 1.2


def record(before, after, stop=standby.STOP, step=10e-12):
    """Supply current drawn as before (A) until the last MEAN_PERIODS periods and after (A) in them,
    in the simulator's sign (current into the source's positive node)."""
    t = np.arange(0, stop, step)
    start = stop - standby.MEAN_PERIODS * pllbench.REF_PERIOD
    return {"time": t, "i(vdd)": -np.where(t < start, before, after)}


def test_mean_over_the_last_periods():
    assert standby.supply_current(record(5e-3, 1e-3), VDD) == pytest.approx(1e-3, rel=1e-3)
    assert standby.supply_current(record(1e-3, 5e-3), VDD) == pytest.approx(5e-3, rel=1e-3)


def test_pulses_count_once_a_period():
    t = np.arange(0, standby.STOP, 10e-12)
    phase = np.mod(t, pllbench.REF_PERIOD)
    drawn = np.where(phase < 1.6e-9, 10e-3, 0.0)
    assert standby.supply_current({"time": t, "i(vdd)": -drawn}, VDD) == pytest.approx(1e-3, rel=0.02)


def test_missing_or_short_input_fails():
    with pytest.raises(pllbench.BenchError):
        standby.supply_current({"time": np.arange(0, standby.STOP, 1e-11)}, VDD)
    with pytest.raises(standby.bench.MeasureError):
        standby.supply_current(record(1e-3, 1e-3, stop=50e-9), VDD)
    with pytest.raises(standby.bench.MeasureError):
        standby.supply_current({"i(vdd)": np.zeros(10)}, VDD)
    garbled = record(1e-3, 1e-3)
    garbled["i(vdd)"][-5] = np.nan
    with pytest.raises(standby.bench.MeasureError):
        standby.supply_current(garbled, VDD)
