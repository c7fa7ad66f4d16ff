import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import pllbench  # noqa: E402
import spur  # noqa: E402


def ripple(a62=2e-3, a125=0.5e-3, drift=0.0, periods=6, step=20e-12, phase=0.3):
    """vtune at 0.6 V with two tones, a straight drift and uneven time steps."""
    t = np.cumsum(np.full(int(periods * 16e-9 / step), step) * (1 + 0.4 * np.sin(np.arange(int(periods * 16e-9 / step)))))
    v = (0.6 + a62 * np.sin(2 * np.pi * 62.5e6 * t + phase) + a125 * np.cos(2 * np.pi * 125e6 * t)
         + drift * t)
    return t, v


def test_known_tones_give_known_sidebands():
    # 150 MHz/V: 2 mV at 62.5 MHz is 20 log10(150e6 * 2e-3 / 125e6) = -52.40 dBc,
    # 0.5 mV at 125 MHz is 20 log10(150e6 * 0.5e-3 / 250e6) = -70.46 dBc
    t, v = ripple()
    spurs = spur.ripple_spurs(t, v, 150e6)
    assert spurs["62m5"][0] == pytest.approx(2e-3, rel=0.01)
    assert spurs["125m"][0] == pytest.approx(0.5e-3, rel=0.01)
    assert spurs["62m5"][1] == pytest.approx(-52.40, abs=0.1)
    assert spurs["125m"][1] == pytest.approx(-70.46, abs=0.1)


def test_tones_are_not_swapped_and_scale_with_gain():
    t, v = ripple(a62=0.2e-3, a125=4e-3)
    spurs = spur.ripple_spurs(t, v, 300e6)
    assert spurs["125m"][1] == pytest.approx(20 * np.log10(300e6 * 4e-3 / 250e6), abs=0.1)
    assert spurs["62m5"][1] == pytest.approx(20 * np.log10(300e6 * 0.2e-3 / 125e6), abs=0.1)
    assert spurs["62m5"][1] < spurs["125m"][1]


def test_drift_is_removed():
    # 10 mV per 100 ns of filter drift must not read as a tone
    t, v = ripple(a62=1e-3, a125=0.0, drift=1e5)
    spurs = spur.ripple_spurs(t, v, 150e6)
    assert spurs["62m5"][0] == pytest.approx(1e-3, rel=0.01)
    assert spurs["125m"][0] < 2e-6


def test_short_record_fails():
    t, v = ripple(periods=3)
    with pytest.raises(pllbench.MeasureError):
        spur.ripple_spurs(t, v, 150e6, periods=4)


def test_wrong_reference_period_fails():
    # a 20 ns record period does not hold 62.5 MHz in whole cycles
    t, v = ripple()
    with pytest.raises(pllbench.MeasureError):
        spur.ripple_spurs(t, v, 150e6, reference_period=20e-9)


def test_garbled_record_fails():
    t, v = ripple()
    v = v.copy()
    v[100] = np.nan
    with pytest.raises(pllbench.MeasureError):
        spur.ripple_spurs(t, v, 150e6)
    with pytest.raises(pllbench.MeasureError):
        spur.tone(t[::-1], v[::-1], 62.5e6, 4)
    with pytest.raises(pllbench.MeasureError):
        spur.tone(t[:10], v[:10], 62.5e6, 1)


def test_sideband_arithmetic():
    # 100 MHz/V and 1 mV at 50 MHz: beta = 2e-3, sideband beta / 2 = -60 dBc
    assert spur.sideband_dbc(100e6, 1e-3, 50e6) == pytest.approx(-60.0)
    with pytest.raises(pllbench.MeasureError):
        spur.sideband_dbc(-100e6, 1e-3, 50e6)
    with pytest.raises(pllbench.MeasureError):
        spur.sideband_dbc(100e6, 1.0, 62.5e6)


def test_trim_step_from_readings():
    # 20 ps a step per edge: the difference moves 40 ps for each magnitude LSB, from -400 ps
    readings = {code: -400e-12 + 40e-12 * (code & 0x7f) for code in (64, 32, 16, 8, 12, 10, 9)}
    readings[0] = -400e-12
    assert spur.trim_step(readings) == pytest.approx(20e-12, rel=1e-6)
    with pytest.raises(pllbench.MeasureError):
        spur.trim_step({0: -400e-12, 64: 0.0})


def test_duty_from_environment(monkeypatch):
    monkeypatch.setenv("SIGNOFF_REF_DUTY", "0.4")
    assert spur.reference_duty() == pytest.approx(0.4)
    monkeypatch.delenv("SIGNOFF_REF_DUTY")
    with pytest.raises(pllbench.BenchError):
        spur.reference_duty()
    monkeypatch.setenv("SIGNOFF_REF_DUTY", "0.9")
    with pytest.raises(pllbench.BenchError):
        spur.reference_duty()
