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


@pytest.mark.parametrize("start, expected", [(3.665e9, 8), (3.645e9, 9)])
def test_nearest_band_takes_the_nearer_of_the_band_found_and_the_next(start, expected):
    # the search stops at band 8 both times: from 3.665 GHz band 8 reads 3.985 GHz, 15 MHz low,
    # and band 9 4.025 GHz, 25 MHz high; from 3.645 GHz they read 35 MHz low and 5 MHz high
    reads = []

    def frequency_at(band):
        reads.append(band)
        return start + band * 0.04e9
    band, measured = pllbench.nearest_band(frequency_at)
    assert pllbench.band_search(lambda b: start + b * 0.04e9) == 8
    assert band == expected
    assert set(measured) == {8, 9} | set(reads)
    assert len(reads) == len(set(reads))


def test_nearest_band_stays_at_the_top_band():
    band, measured = pllbench.nearest_band(lambda b: 3.3e9 + b * 0.04e9)
    assert band == 15 and 16 not in measured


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


def sar(measure_code):
    """The logic's SAR on the same readings: sign first, then the magnitude bits from the top."""
    sign = pllbench.trim_sign(measure_code(0))
    code = sign << 7
    for bit in range(6, -1, -1):
        if pllbench.trim_sign(measure_code(code | (1 << bit))) == sign:
            code |= 1 << bit
    return code


def dac_path(untrimmed, weights):
    """A binary-weighted trim with unequal bit weights, so its steps differ from code to code."""
    def measure_code(code):
        magnitude = sum(weight for bit, weight in enumerate(weights) if code >> bit & 1)
        return untrimmed + (-magnitude if code >> 7 else magnitude)
    return measure_code


def test_trim_search_matches_the_sar_on_steady_paths_with_unequal_steps():
    rng = np.random.default_rng(7)
    for _ in range(300):
        weights = 38e-12 * 2.0 ** np.arange(7) * rng.uniform(0.85, 1.15, 7)
        untrimmed = rng.uniform(-4.5e-9, 4.5e-9)
        path = dac_path(untrimmed, weights)
        steady = [path((128 if untrimmed > 0 else 0) | m) for m in range(128)]
        if not pllbench.monotonic(steady):
            continue
        code, _ = pllbench.trim_search(path)
        assert code == sar(path)


def keeps_sign_to(path, code):
    sign = pllbench.trim_sign(path(0))
    return (pllbench.trim_sign(path(code)) == sign
            and (code & 0x7F == 0x7F or pllbench.trim_sign(path(code + 1)) != sign))


def test_trim_search_ends_on_a_sign_change_where_the_trim_folds_back():
    # the 64 weight below the sum of the others folds the path back between codes 63 and 64, so
    # it crosses zero twice and the search and the SAR may take different crossings
    weights = 38e-12 * np.array([1, 2, 4, 8, 16, 32, 50])
    for untrimmed in (-2.4e-9, -2.3e-9, -2.0e-9, 1.9e-9, 2.3e-9, 2.4e-9):
        path = dac_path(untrimmed, weights)
        code, readings = pllbench.trim_search(path)
        assert keeps_sign_to(path, code)
        assert code in readings


def test_trim_search_runs_the_sar_where_its_own_readings_fold_back():
    weights = 38e-12 * np.array([1, 2, 4, 8, 16, 32, 50])
    for untrimmed in (-2.4e-9, 2.4e-9):
        path = dac_path(untrimmed, weights)
        code, readings = pllbench.trim_search(path)
        magnitudes = sorted(c & 0x7F for c in readings if c & 0x80 == code & 0x80)
        assert not pllbench.monotonic([path((code & 0x80) | m) for m in magnitudes])
        assert code == sar(path)


def test_trim_search_needs_fewer_runs_than_the_sar():
    runs = []

    def counted(code):
        runs.append(code)
        return linear_path(-1.725e-9)(code)
    code, readings = pllbench.trim_search(counted)
    assert code == 45
    assert len(runs) == len(set(runs)) <= 5
    assert pllbench.one_step_code(readings) in readings


def test_duty_difference_reads_the_second_period_whatever_the_stop():
    whole = trimmed(6.4e-9, periods=3)
    short = trimmed(6.4e-9, periods=2)
    assert pllbench.duty_difference(short, VDD) == pytest.approx(pllbench.duty_difference(whole, VDD), abs=1e-15)


def test_duty_difference_leaves_out_the_first_period():
    data = trimmed(6.4e-9, periods=2)
    first = data["time"] < pllbench.REF_DELAY + 0.75 * PERIOD
    # a first period 1 ns longer changes nothing
    data["v(ref_t)"][first] = np.where((data["time"][first] >= pllbench.REF_DELAY)
                                       & (data["time"][first] < pllbench.REF_DELAY + 7.4e-9), VDD, 0.0)
    assert pllbench.duty_difference(data, VDD) == pytest.approx(-1.6e-9, abs=10e-12)


def test_trim_deck_stops_after_the_second_period():
    env = {"vdd": 1.2, "header": "header.spice", "netlist": "cells.spice"}
    stop = pllbench.transient_stop(pllbench.trim_deck(env, 0.6, 0))
    assert stop == pytest.approx(pllbench.REF_DELAY + 1.6 * PERIOD + pllbench.TRIM_TAIL, rel=1e-3)


def test_children_cpu_counts_a_finished_run():
    import subprocess
    before = pllbench.children_cpu()
    subprocess.run([sys.executable, "-c", "sum(range(30_000_000))"], check=True)
    assert pllbench.children_cpu() - before > 0.1
