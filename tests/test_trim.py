import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import pllbench  # noqa: E402

VDD = 1.2
PERIOD = pllbench.REF_PERIOD


def trimmed(high, delay=1.5e-9, periods=3, step=5e-12):
    """ref_t of the given high time, and ref2x rising a doubler delay after each of its edges."""
    t = np.arange(0, pllbench.REF_DELAY + periods * PERIOD, step)
    phase = (t - pllbench.REF_DELAY) % PERIOD
    ref_t = np.where((t >= pllbench.REF_DELAY) & (phase < high), VDD, 0.0)
    edges = pllbench.REF_DELAY + np.concatenate([np.arange(periods) * PERIOD, np.arange(periods) * PERIOD + high])
    ref2x = np.zeros_like(t)
    for edge in edges + delay:
        ref2x[(t >= edge) & (t < edge + 1e-9)] = VDD
    return {"time": t, "v(ref_t)": ref_t, "v(ref2x)": ref2x}


def test_duty_difference_of_a_short_high_time_is_negative():
    assert pllbench.duty_difference(trimmed(6.4e-9), VDD) == pytest.approx(-1.6e-9, abs=10e-12)


def test_duty_difference_of_a_long_high_time_is_positive():
    assert pllbench.duty_difference(trimmed(9.6e-9), VDD) == pytest.approx(1.6e-9, abs=10e-12)


def test_duty_difference_needs_whole_periods():
    with pytest.raises(pllbench.MeasureError):
        pllbench.duty_difference(trimmed(8e-9, periods=1), VDD)


def test_trim_sign_follows_the_early_comparisons():
    assert pllbench.trim_sign(-20e-12) == 0
    assert pllbench.trim_sign(20e-12) == 1
    with pytest.raises(pllbench.MeasureError):
        pllbench.trim_sign(float("nan"))


def linear_path(untrimmed, step=38e-12):
    """duty7 = 1 shortens the high time by step a magnitude count, duty7 = 0 lengthens it."""
    def measure_code(code):
        magnitude = code & 0x7F
        return untrimmed + (-step if code >> 7 else step) * magnitude
    return measure_code


@pytest.mark.parametrize("untrimmed, expected", [(-1.725e-9, 45), (1.5187e-9, 128 + 39), (-99.7e-12, 2)])
def test_trim_search_lands_within_one_step(untrimmed, expected):
    code, readings = pllbench.trim_search(linear_path(untrimmed))
    assert code == expected
    assert abs(readings[code]) < 38e-12
    assert code in readings and 0 in readings


def test_trim_search_of_the_wrong_polarity_runs_to_full_scale():
    def reversed_path(code):
        return linear_path(-400e-12)(code ^ 0x80)
    code, readings = pllbench.trim_search(reversed_path)
    assert code & 0x7F == 0x7F
    assert abs(readings[code]) > 400e-12


@pytest.mark.parametrize("start, expected", [(3.66e9, 8), (3.70e9, 7), (4.01e9, 0), (3.5e9, 12), (3.3e9, 15)])
def test_band_search_finds_the_highest_band_below_the_target(start, expected):
    def frequency_at(band):
        return start + band * 0.04e9
    assert pllbench.band_search(frequency_at) == expected


def test_first_step_shrinks_with_the_right_polarity():
    path = linear_path(1.5e-9, step=48e-12)
    _, readings = pllbench.trim_search(path)
    readings[pllbench.one_step_code(readings)] = path(pllbench.one_step_code(readings))
    assert pllbench.one_step_code(readings) == 129
    assert pllbench.first_step_shrinks(readings) == 1


def test_first_step_grows_with_the_wrong_polarity():
    def reversed_path(code):
        return linear_path(-1.7e-9)(code ^ 0x80)
    _, readings = pllbench.trim_search(reversed_path)
    readings[pllbench.one_step_code(readings)] = reversed_path(pllbench.one_step_code(readings))
    assert pllbench.first_step_shrinks(readings) == 0


def test_first_step_needs_its_reading():
    with pytest.raises(pllbench.MeasureError):
        pllbench.first_step_shrinks({0: -1.7e-9})
