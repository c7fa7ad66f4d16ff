import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import loop, noise, sequence  # noqa: E402

# a type-2 loop of R1 and C1 alone; the other parts are made negligible
R, C = 10e3, 100e-12
BARE = {"r1": R, "c1": C, "c2": 1e-16, "r3": 1.0, "c3": 1e-16}
N = 32


def gain_for(omega_c, tau):
    """icp * kvco giving crossover at omega_c for G = K (1 + s tau) / s^2."""
    k = omega_c ** 2 / np.sqrt(1 + (omega_c * tau) ** 2)
    return k * N * C


def test_type2_loop_has_45_degrees_where_the_zero_meets_crossover():
    tau = R * C
    product = gain_for(1 / tau, tau)
    icp, kvco = 100e-6, product / 100e-6
    assert loop.crossover(icp, kvco, N, 1e15, BARE) == pytest.approx(1 / tau / (2 * np.pi), rel=1e-4)
    assert loop.phase_margin(icp, kvco, N, 1e15, BARE) == pytest.approx(45.0, abs=0.05)


def test_sampling_delay_costs_half_a_period_of_phase():
    tau = R * C
    omega_c = 1 / tau
    icp, kvco = 100e-6, gain_for(omega_c, tau) / 100e-6
    fref = omega_c / np.radians(10) / 2
    assert loop.phase_margin(icp, kvco, N, fref, BARE) == pytest.approx(35.0, abs=0.05)


def test_margin_rises_with_the_zero_below_crossover():
    tau = R * C
    omega_c = 3 / tau
    icp, kvco = 100e-6, gain_for(omega_c, tau) / 100e-6
    assert loop.phase_margin(icp, kvco, N, 1e15, BARE) == pytest.approx(np.degrees(np.arctan(3)), abs=0.05)


def test_bandwidth_of_a_known_second_order_loop():
    # H = (2 zeta wn s + wn^2) / (s^2 + 2 zeta wn s + wn^2) with zeta = 1/sqrt(2)
    wn = 2 * np.pi * 1e6
    zeta = 1 / np.sqrt(2)
    tau = 2 * zeta / wn
    icp = 100e-6
    kvco = wn ** 2 * N * C / icp
    filt = {**BARE, "r1": tau / C}
    expected = wn * np.sqrt(2 * zeta ** 2 + 1 + np.sqrt((2 * zeta ** 2 + 1) ** 2 + 1)) / (2 * np.pi)
    assert loop.bandwidth(icp, kvco, N, 1e15, filt) == pytest.approx(expected, rel=1e-3)


def test_phase_step_follows_the_second_order_response():
    wn = 2 * np.pi * 0.3e6
    zeta = 0.5
    tau = 2 * zeta / wn
    icp = 100e-6
    kvco = wn ** 2 * N * C / icp
    filt = {**BARE, "r1": tau / C}
    fref = 125e6
    start = 100e-12
    errors = loop.comparisons(start, 800, icp, kvco, N, fref, filt, f_out=N * fref)
    t = np.arange(800) / fref
    wd = wn * np.sqrt(1 - zeta ** 2)
    expected = start * np.exp(-zeta * wn * t) * (np.cos(wd * t) - zeta / np.sqrt(1 - zeta ** 2) * np.sin(wd * t))
    assert np.max(np.abs(errors - expected)) < 0.03 * start
    assert errors[0] == start and errors[1] < errors[0]


def test_a_fast_oscillator_pulls_the_feedback_edge_early():
    errors = loop.comparisons(0.0, 40, 400e-6, 150e6, N, 125e6,
                              {"r1": 4e3, "c1": 130e-12, "c2": 5e-12, "r3": 1.5e3, "c3": 2e-12}, start_volts=0.01)
    assert errors[1] < 0 and errors[5] < errors[1]


def test_settling_time_needs_the_last_excursion():
    errors = np.array([5, -4, 3, 0.5, -0.2, 0.1, 0.0]) * 1e-12
    assert loop.settling_time(errors, 1e8, 1e-12) == pytest.approx(3e-8)
    with pytest.raises(ValueError):
        loop.settling_time(np.array([0.0, 0.0, 2e-12]), 1e8, 1e-12)


def test_white_phase_noise_integrates_to_its_known_jitter():
    f = np.logspace(3, 8, 200)
    density = np.full_like(f, 1e-14)
    expected = np.sqrt(1e-14 * (20e6 - 10e3)) / (2 * np.pi * 4e9)
    assert noise.jitter(f, density) == pytest.approx(expected, rel=1e-3)
    assert noise.jitter(f, 4 * density) == pytest.approx(2 * expected, rel=1e-3)


def test_jitter_refuses_bad_input():
    f = np.logspace(3, 8, 50)
    with pytest.raises(ValueError):
        noise.jitter(f, -np.ones_like(f))
    with pytest.raises(ValueError):
        noise.jitter(f[:10], np.ones(10))
    with pytest.raises(ValueError):
        noise.jitter(f, np.full_like(f, np.nan))


def test_vco_noise_falls_20_db_a_decade_with_white_sources():
    sense = np.array([1.0, -1.0, 0.5, -0.5]) * 1e12
    white = np.full(4, 1e-22)
    f = np.array([1e5, 1e6])
    result = noise.vco_phase_noise(f, sense, white, lambda x: np.zeros(4))
    assert result[0] / result[1] == pytest.approx(100)
    assert result[1] == pytest.approx(np.mean(sense ** 2) * 1e-22 / (2 * np.pi * 1e6) ** 2)


def test_flicker_folds_through_the_mean_sensitivity():
    # a symmetric sensitivity has no mean, so flicker does not reach the phase
    f = np.array([1e4])
    symmetric = noise.vco_phase_noise(f, np.array([1.0, -1.0]) * 1e12, np.zeros(2), lambda x: np.full(2, 1e-18))
    offset = noise.vco_phase_noise(f, np.array([1.0, 0.0]) * 1e12, np.zeros(2), lambda x: np.full(2, 1e-18))
    assert symmetric[0] == pytest.approx(0)
    assert offset[0] == pytest.approx(0.25 * 1e24 * 1e-18 / (2 * np.pi * 1e4) ** 2)


def test_pump_noise_sees_n_over_icp_in_band():
    filt = {"r1": 4e3, "c1": 130e-12, "c2": 5e-12, "r3": 1.5e3, "c3": 2e-12}
    h = noise.transfers(np.array([1e3]), 400e-6, 150e6, 32, 125e6, filt, 4e9)
    assert h["pump"][0] == pytest.approx((2 * np.pi * 32 / 400e-6) ** 2, rel=1e-3)
    assert h["timing"][0] == pytest.approx((2 * np.pi * 4e9) ** 2, rel=1e-3)
    assert h["vco"][0] < 1e-6


def test_sampled_timing_density():
    assert noise.sampled_timing(1e-12, 1e8) == pytest.approx(2e-32)


def test_band_search_takes_the_highest_band_at_or_below_the_target():
    assert sequence.band_search(lambda band: 3.7e9 + 0.04e9 * band)[0] == 7
    assert sequence.band_search(lambda band: 4.1e9 + 0.04e9 * band)[0] == 0
    assert sequence.band_search(lambda band: 3.0e9 + 0.01e9 * band)[0] == 15


def test_a_lock_voltage_outside_the_window_costs_an_acquisition():
    filt = {"r1": 4e3, "c1": 130e-12, "c2": 5e-12, "r3": 1.5e3, "c3": 2e-12, "cload": 0.8e-12}
    inside = sequence.cold_lock(lambda b: 3.7e9 + 0.04e9 * b, lambda b: 0.6, 1.2, 400e-6, 150e6, 125e6, filt, 0.6)
    outside = sequence.cold_lock(lambda b: 3.7e9 + 0.04e9 * b, lambda b: 0.9 if b == 7 else 0.6, 1.2,
                                 400e-6, 150e6, 125e6, filt, 0.6)
    assert outside[1] == 8
    assert outside[0] > inside[0] + 2e-6


def test_relock_grows_with_droop_and_lower_gain():
    filt = {"r1": 4e3, "c1": 130e-12, "c2": 5e-12, "r3": 1.5e3, "c3": 2e-12, "cload": 0.8e-12}

    def worst(droop, kvco):
        return max(sequence.relock(error, droop, 400e-6, kvco, 125e6, filt) for error in (0.3e-9, -0.3e-9))

    base = worst(1e-3, 150e6)
    assert 0.5e-6 < base < 2e-6
    assert worst(10e-3, 150e6) > base
    assert worst(1e-3, 120e6) > base


def test_bandwidth_and_zero_follow_r1():
    filt = {"r1": 4e3, "c1": 130e-12, "c2": 5e-12, "r3": 1.5e3, "c3": 2e-12, "cload": 0.8e-12}
    low = loop.bandwidth(400e-6, 150e6, 32, 125e6, {**filt, "r1": 3.5e3})
    high = loop.bandwidth(400e-6, 150e6, 32, 125e6, {**filt, "r1": 4.65e3})
    # well above the zero the loop gain at crossover goes with r1 alone
    assert high / low == pytest.approx(4.65 / 3.5, rel=0.05)


def test_spot_noise_of_a_known_density():
    f = np.logspace(3, 7, 50)
    density = 2e-12 * (1e5 / f) ** 2
    assert noise.spot(f, density, 1e5) == pytest.approx(-120.0, abs=1e-6)
    assert noise.spot(f, density, 1e6) == pytest.approx(-140.0, abs=1e-3)
    assert noise.spot(f, 2 * density, 1e5) == pytest.approx(-120.0 + 10 * np.log10(2), abs=1e-6)


def test_spot_noise_refuses_bad_input():
    f = np.logspace(3, 7, 50)
    density = np.full_like(f, 1e-12)
    with pytest.raises(ValueError):
        noise.spot(f, density, 1e8)
    with pytest.raises(ValueError):
        noise.spot(f[::-1], density, 1e5)
    with pytest.raises(ValueError):
        noise.spot(f, density[:-1], 1e5)
    bad = density.copy()
    bad[10] = np.nan
    with pytest.raises(ValueError):
        noise.spot(f, bad, 1e5)


def test_normalised_floor_takes_out_n_and_the_rate():
    assert noise.normalised_floor(-100.0, 32, 125e6) == pytest.approx(-100 - 30.103 - 80.969, abs=1e-3)
    assert noise.normalised_floor(-100.0, 64, 62.5e6) < noise.normalised_floor(-100.0, 32, 125e6)
