import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import model_bench  # noqa: E402
import pllbench  # noqa: E402
from model import loop  # noqa: E402

FILTER = {"r1": 4e3, "c1": 130e-12, "c2": 5e-12, "r3": 1.5e3, "c3": 2e-12, "cload": 0.8e-12}


def test_kicks_recover_a_known_sensitivity():
    period = 250e-12
    times = model_bench.kick_times(period, 3e-9)
    t = np.arange(0, times[-1] + 4 * period, 0.5e-12)
    sensitivity = lambda theta: 2e12 * np.cos(theta) - 0.5e12  # noqa: E731
    phase = 2 * np.pi * t / period
    for kick in times:
        theta = np.interp(kick + model_bench.KICK_WIDTH / 2, t, phase) % (2 * np.pi)
        phase = phase + np.where(t > kick, sensitivity(theta) * model_bench.KICK_CHARGE, 0.0)
    phases, shifts = model_bench.sensitivity(t, np.sin(phase), times, period)
    assert shifts == pytest.approx(sensitivity(phases), abs=0.05e12)
    assert np.ptp(phases) > 4


def test_kicks_need_crossings_around_them():
    t = np.arange(0, 5e-9, 1e-12)
    with pytest.raises(pllbench.MeasureError):
        model_bench.sensitivity(t, np.sin(2 * np.pi * t / 250e-12), [4.9e-9], 250e-12)


def test_slew_of_a_ramp():
    t = np.linspace(0, 1e-9, 1001)
    v = np.clip((t - 0.2e-9) * 2e10, 0, 1.2)
    assert model_bench.slew(t, v, 0.6, "rise")[0] == pytest.approx(2e10, rel=1e-6)
    with pytest.raises(pllbench.MeasureError):
        model_bench.slew(t, v, 0.6, "fall")


def test_echoed_figures_are_read_and_a_missing_one_fails(tmp_path):
    (tmp_path / "run.log").write_text("noise\nicp = 3.95e-04\nreset_pulse=2.4e-10\n")
    assert model_bench.echoed(tmp_path, "icp") == pytest.approx(3.95e-4)
    assert model_bench.echoed(tmp_path, "reset_pulse") == pytest.approx(2.4e-10)
    with pytest.raises(pllbench.BenchError):
        model_bench.echoed(tmp_path, "cload")


def test_spectrum_squares_the_density_and_refuses_garble(tmp_path):
    f = np.logspace(3, 9, 20)
    np.savetxt(tmp_path / "good.txt", np.column_stack([f, np.full_like(f, 2e-9)]))
    frequency, density = model_bench.read_spectrum(tmp_path / "good.txt")
    assert density == pytest.approx(np.full_like(f, 4e-18))
    (tmp_path / "short.txt").write_text("1e3 1e-9\n")
    with pytest.raises(pllbench.BenchError):
        model_bench.read_spectrum(tmp_path / "short.txt")
    with pytest.raises(pllbench.BenchError):
        model_bench.read_spectrum(tmp_path / "missing.txt")


def model_run(start, count, offset=0.0):
    return offset + loop.comparisons(start - offset, count, 400e-6, 150e6, 32, 125e6, FILTER)


def test_step_error_is_nil_for_the_model_itself():
    errors = model_run(1.2e-9, 800, offset=-40e-12)
    assert model_bench.step_error(errors, errors[1:799], 400e-6, 150e6, FILTER) < 0.01


def test_step_error_of_a_known_departure():
    errors = model_run(1.2e-9, 800)
    run = errors.copy()
    run[2:42] += 60e-12
    expected = 60e-12 * np.sqrt(20 / 400) / 1.2e-9 * 100
    assert model_bench.step_error(run, run, 400e-6, 150e6, FILTER) == pytest.approx(expected, rel=0.02)


def test_step_error_sees_a_loop_of_half_the_gain():
    slow = 0.0 + loop.comparisons(1.2e-9, 200, 200e-6, 150e6, 32, 125e6, FILTER)
    assert model_bench.step_error(slow, slow, 400e-6, 150e6, FILTER) > 5


def test_tail_error_is_nil_for_the_model_itself():
    for count in (800, 300):
        errors = model_run(1.2e-9, count, offset=-40e-12)
        tail, drift = model_bench.tail_error(errors, errors, 400e-6, 150e6, FILTER)
        assert tail < 0.05e-12
        assert drift == pytest.approx(np.ptp(pllbench.pair_means(errors)[-8:]), rel=0.01)
    assert drift > 0.1e-12


def test_tail_error_of_a_known_tilt_but_not_of_a_level():
    errors = model_run(1.2e-9, 800)
    for size in (2e-12, 4e-12):
        run = errors.copy()
        run[-16:] += np.repeat(size * (np.arange(8) - 3.5), 2)
        tail, _ = model_bench.tail_error(run, run, 400e-6, 150e6, FILTER)
        assert tail == pytest.approx(3.5 * size, rel=0.01)
    run = errors.copy()
    run[-16:] += 30e-12
    assert model_bench.tail_error(run, run, 400e-6, 150e6, FILTER)[0] < 0.05e-12


def test_tail_error_refuses_foreign_pairs():
    errors = model_run(1.2e-9, 200)
    with pytest.raises(pllbench.MeasureError):
        model_bench.tail_error(errors, errors[1:41] + 1e-12, 400e-6, 150e6, FILTER)


def test_step_error_refuses_short_or_foreign_pairs():
    errors = model_run(1.2e-9, 200)
    with pytest.raises(pllbench.MeasureError):
        model_bench.step_error(errors[:3], errors[:2], 400e-6, 150e6, FILTER)
    with pytest.raises(pllbench.MeasureError):
        model_bench.step_error(errors, errors[1:41] + 1e-12, 400e-6, 150e6, FILTER)


# loop filter as built

LPF_LOG = (ROOT / "tests" / "cases" / "lpf_ac.log").read_text()


def lpf_record(tmp_path, text=LPF_LOG):
    (tmp_path / "run.log").write_text(text)
    return tmp_path


def test_filter_values_of_a_known_network(tmp_path):
    # 4.0 kohm with 400 ohm of switch, 130 pf, 5 pf, 1.5 kohm and 2 pf at 10 khz
    values = model_bench.filter_values(lpf_record(tmp_path), frequency=10e3)
    assert values["r1"] == pytest.approx(4.0e3, rel=1e-4)
    assert values["r1_switch"] == pytest.approx(400, rel=1e-4)
    assert values["c1"] == pytest.approx(130e-12, rel=1e-4)
    assert values["c2"] == pytest.approx(5e-12, rel=1e-4)
    assert values["r3"] == pytest.approx(1.5e3, rel=1e-4)
    assert values["c3"] == pytest.approx(2e-12, rel=1e-4)
    assert values["switch_share_max"] == pytest.approx(0.15, rel=1e-4)


def test_largest_switch_share_is_taken_in_either_order(tmp_path):
    swapped = LPF_LOG.replace("cap0_tap = 0.95", "cap0_tap = 0.85").replace("cap2_tap = 0.85", "cap2_tap = 0.95")
    assert model_bench.filter_values(lpf_record(tmp_path, swapped))["switch_share_max"] == pytest.approx(0.15, rel=1e-4)


@pytest.mark.parametrize("old, new", [
    ("tune_re = 0.000666667\n", ""),
    ("cap_im = 8.16814e-06", "cap_im = nan"),
    ("cap_re = 0.00025", "cap_re = 0.0002S"),
    ("node_im = 3.14159e-07", "node_im = -3.14159e-07"),
    ("cap1_tap = 0.9", "cap1_tap = 1.2"),
])
def test_garbled_filter_record_fails(tmp_path, old, new):
    assert old in LPF_LOG
    with pytest.raises(pllbench.BenchError):
        model_bench.filter_values(lpf_record(tmp_path, LPF_LOG.replace(old, new)))


def test_filter_of_takes_the_measured_values():
    class Measured:
        filter = {"r1": 4.65e3, "r1_switch": 576, "c1": 144e-12, "c2": 5.5e-12, "r3": 1.66e3, "c3": 2.2e-12,
                  "switch_share_max": 0.17}
        cload = 0.9e-12

    filt = model_bench.filter_of(Measured())
    assert filt == {"r1": 4.65e3, "c1": 144e-12, "c2": 5.5e-12, "r3": 1.66e3, "c3": 2.2e-12, "cload": 0.9e-12}
    assert model_bench.filter_of(Measured(), cload=0.8e-12)["cload"] == 0.8e-12


def test_filter_deck_drives_each_port_once():
    env = {"header": "h.spice", "netlist": "n.spice", "vdd": 1.2}
    text = model_bench.lpf_deck(env, 0.57, [0.42, 0.6, 0.78])
    assert text.count(" ac 1") == 6
    assert "vcap_cap vcap_cap 0 0.57000 ac 1" in text
    assert "vc_node vc_node 0 0.57000 ac 1" in text
    assert "vt_tune vt_tune 0 0.57000 ac 1" in text
    assert "vcap_cap2 vcap_cap2 0 0.78000 ac 1" in text
    assert "xcap0 vc_cap0 vt_cap0 vcap_cap0 hold preset vcap_cap0 vdd 0 lpf" in text


def test_model_measures_the_filter_after_the_oscillator(monkeypatch, tmp_path):
    calls = []
    for name in ("oscillator", "pump", "pump_noise", "edges", "trim", "load", "kicks", "vco_noise", "standby", "start",
                 "lpf"):
        monkeypatch.setattr(model_bench.Corner, name, lambda self, name=name: calls.append(name))
    model_bench.measure({"vdd": 1.2}, tmp_path)
    assert calls.count("lpf") == 1
    assert calls.index("oscillator") < calls.index("lpf")


def test_every_figure_uses_the_corners_measured_filter(monkeypatch):
    from model import sequence

    measured = {"r1": 4.65e3, "r1_switch": 576, "c1": 144e-12, "c2": 5.5e-12, "r3": 1.66e3, "c3": 2.2e-12,
                "switch_share_max": 0.17}

    class Measured:
        name = "ss"
        vdd = 1.2
        icp = 400e-6
        kvco, kvco_low, kvco_high = 150e6, 120e6, 180e6
        vco_start = 60e-9
        droop, droop_vtune = 1e-3, 1e-3
        filter = measured
        cload = 0.9e-12
        curves = {7: ((0.5, 0.6, 0.7), (3.96e9, 4.0e9, 4.04e9), 0.6)}

        def frequency(self, band, vtune):
            return 3.7e9 + 0.04e9 * band

        def curve(self, band):
            return self.curves[band]

    seen = []
    open_loop, filter_states = loop.open_loop, loop.filter_states

    def recorded_open_loop(f, icp, kvco, n, fref, filt):
        seen.append(dict(filt))
        return open_loop(f, icp, kvco, n, fref, filt)

    def recorded_states(**filt):
        seen.append(dict(filt))
        return filter_states(**filt)

    monkeypatch.setattr(loop, "open_loop", recorded_open_loop)
    monkeypatch.setattr(loop, "filter_states", recorded_states)
    monkeypatch.setattr(model_bench, "noise_sources",
                        lambda corner, f, fref, doubled=True: {"vco": ("vco", 1e-12 * (1e3 / f) ** 2)})
    out, _ = model_bench.figures(Measured(), sequence.read_waits(ROOT / "tests" / "cases" / "rtl"))
    relock = model_bench.relock_times(Measured(), 609.6e-12, -127.8e-12, sequence.read_waits(ROOT / "tests" / "cases" / "rtl"))
    expected = {**{name: measured[name] for name in ("r1", "c1", "c2", "r3", "c3")}, "cload": 0.9e-12}
    assert len(seen) > 10
    assert all(filt == expected for filt in seen)
    assert "relock_us" not in out and "bandwidth_mhz" in out
    assert all(f"phase_noise_{label}_dbc_hz" in out for label in ("10k", "100k", "1m", "10m"))
    assert relock["relock_late_us"] > relock["relock_early_us"]
    assert relock["relock_us"] == max(relock["relock_late_us"], relock["relock_early_us"])


class RelockCorner:
    icp = 400e-6
    kvco_low = 120e6
    droop, droop_vtune = 1e-3, 1e-3
    filter = {"r1": 4.0e3, "r1_switch": 500, "c1": 130e-12, "c2": 5e-12, "r3": 1.5e3, "c3": 2e-12,
              "switch_share_max": 0.15}
    cload = 0.8e-12


def test_relock_times_follow_the_error_and_its_sign():
    from model import sequence

    Measured = RelockCorner
    waits = sequence.read_waits(ROOT / "tests" / "cases" / "rtl")
    wake = sequence.wake_to_comparison(model_bench.FREF, waits) * 1e6
    small = model_bench.relock_times(Measured(), 20e-12, -20e-12, waits)
    large = model_bench.relock_times(Measured(), 600e-12, -20e-12, waits)
    swapped = model_bench.relock_times(Measured(), 20e-12, -600e-12, waits)
    assert wake < small["relock_us"] < large["relock_us"]
    assert large["relock_us"] == large["relock_late_us"] > large["relock_early_us"]
    assert swapped["relock_us"] == swapped["relock_early_us"] > swapped["relock_late_us"]
    # within 10 ps from the start, relock is the wake path alone
    assert model_bench.relock_times(Measured(), 5e-12, -5e-12, waits)["relock_us"] == pytest.approx(wake, abs=0.01)


def test_window_figures_of_the_planned_loop():
    # the loop table: 150 MHz/V and 400 uA give 1.82 MHz of bandwidth and 60 degrees at tt
    out = model_bench.window_figures(400e-6, [150e6, 150e6], FILTER)
    assert out["bandwidth_window_low_mhz"] == pytest.approx(1.82, abs=0.1)
    assert out["bandwidth_window_high_mhz"] == pytest.approx(out["bandwidth_window_low_mhz"])
    assert out["phase_margin_window_low_deg"] == pytest.approx(60, abs=3)


@pytest.mark.parametrize("gains", [[120e6, 190e6], [190e6, 150e6, 120e6]])
def test_window_figures_take_the_lowest_and_highest_gain_in_either_order(gains):
    out = model_bench.window_figures(400e-6, gains, FILTER)
    assert out["bandwidth_window_low_mhz"] == pytest.approx(loop.bandwidth(400e-6, 120e6, 32, 125e6, FILTER) / 1e6)
    assert out["bandwidth_window_high_mhz"] == pytest.approx(loop.bandwidth(400e-6, 190e6, 32, 125e6, FILTER) / 1e6)
    assert out["phase_margin_window_high_deg"] == pytest.approx(loop.phase_margin(400e-6, 190e6, 32, 125e6, FILTER))
    assert out["bandwidth_window_high_mhz"] > 1.3 * out["bandwidth_window_low_mhz"]


@pytest.mark.parametrize("gains", [[150e6], [], [np.nan, 150e6], [-150e6, 150e6], [0.0, 150e6], [[1e8, 2e8]]])
def test_window_figures_refuse_missing_or_garbled_gains(gains):
    with pytest.raises(pllbench.MeasureError):
        model_bench.window_figures(400e-6, gains, FILTER)


def test_local_gain_reads_the_three_points_nearest():
    # 100 MHz/V up to 0.6 V and 300 MHz/V above, so each end has its own slope
    points = np.array([0.4, 0.5, 0.6, 0.7, 0.8])
    freqs = 4.0e9 + np.where(points < 0.6, 100e6 * (points - 0.6), 300e6 * (points - 0.6))
    assert model_bench.local_gain(points, freqs, 0.42) == pytest.approx(100e6, rel=1e-6)
    assert model_bench.local_gain(points, freqs, 0.79) == pytest.approx(300e6, rel=1e-6)
    assert model_bench.local_gain(points[::-1], freqs[::-1], 0.79) == pytest.approx(300e6, rel=1e-6)
    with pytest.raises(ValueError):
        model_bench.local_gain(points[:2], freqs[:2], 0.45)
    with pytest.raises(ValueError):
        model_bench.local_gain(points, freqs[:4], 0.45)


def test_local_gain_of_a_parabola():
    points = model_bench.window_points(1.14)
    freqs = 4.0e9 + 200e6 * (points - 0.57) - 150e6 * (points - 0.57) ** 2
    assert points[0] == pytest.approx(0.399) and points[-1] == pytest.approx(0.741)
    assert 0.57 in np.round(points, 4)
    assert model_bench.local_gain(points, freqs, 0.70) == pytest.approx(200e6 - 300e6 * 0.13, rel=1e-6)


def oscillator_corner(monkeypatch, tmp_path, frequency):
    corner = model_bench.Corner({"vdd": 1.14}, tmp_path)
    monkeypatch.setattr(corner, "frequency", lambda band, vtune: frequency(band, vtune))
    return corner


def test_lock_high_in_the_window_keeps_the_band(monkeypatch, tmp_path):
    # band 12 reaches 4.0 GHz at 0.73 V, beyond 0.1 V from mid-range but inside the window
    corner = oscillator_corner(monkeypatch, tmp_path, lambda b, v: 3.4e9 + 48e6 * b + 150e6 * (v - 0.57))
    corner.oscillator()
    assert corner.band == 12
    assert corner.vlock == pytest.approx(0.73, abs=1e-6)
    assert corner.kvco == pytest.approx(150e6, rel=1e-6)
    assert corner.kvco_low == pytest.approx(150e6, rel=1e-6) and corner.kvco_high == pytest.approx(150e6, rel=1e-6)


def test_lock_outside_the_window_steps_toward_it(monkeypatch, tmp_path):
    # band 12 never reaches 4.0 GHz, so the window check steps to band 13, which locks low in
    # the window with its gain falling from 250 to 150 MHz/V across it
    def frequency(band, v):
        if band == 12:
            return 3.96e9 + 1e3 * v
        return 4.02e9 + 40e6 * (band - 13) + 200e6 * (v - 0.57) - 146.2e6 * (v - 0.57) ** 2

    corner = oscillator_corner(monkeypatch, tmp_path, frequency)
    corner.oscillator()
    assert corner.band == 13
    assert 0.399 < corner.vlock < 0.50
    assert corner.kvco_high == pytest.approx(200e6 + 2 * 146.2e6 * 0.171, rel=1e-3)
    assert corner.kvco_low == pytest.approx(200e6 - 2 * 146.2e6 * 0.171, rel=1e-3)


def test_no_band_in_reach_fails(monkeypatch, tmp_path):
    corner = oscillator_corner(monkeypatch, tmp_path, lambda b, v: 3.0e9 + 10e6 * b + 100e6 * v)
    with pytest.raises(pllbench.BenchError):
        corner.oscillator()


def test_flops_are_held_in_reset_through_the_operating_point():
    env = {"header": "h.spice", "netlist": "n.spice"}
    text = model_bench.vco_deck(env, "t", 8, "0.6", 6e-9, 4e-12, ["v(outp)"])
    assert "xdiv16 clk2g rstb_div 0 0 fb vdd 0 div16_tspc" in text
    release = re.search(r"^vrstb rstb_div 0 pwl\(0 0 (\S+) 0 (\S+) \{vdd\}\)$", text, re.M)
    assert release and 0 < float(release.group(1)) < float(release.group(2)) < 1e-9
    edges = model_bench.EDGE_DECK.format(header="h", netlist="n", duty="", release=2e-10, release_end=2.5e-10)
    assert re.search(r"^vrst rstb 0 pwl\(0 0 2\.000e-10 0 2\.500e-10 \{vdd\}\)$", edges, re.M)


def test_window_gains_hold_the_lock_points_gain(monkeypatch, tmp_path):
    # a cubic, so the parabolas through neighbouring points differ and the lock gain may stand alone
    def frequency(band, v):
        x = v - 0.57
        return 3.5e9 + 40e6 * band + 180e6 * x - 900e6 * x ** 3 + 400e6 * x ** 2

    corner = oscillator_corner(monkeypatch, tmp_path, frequency)
    corner.oscillator()
    assert corner.kvco_low <= corner.kvco <= corner.kvco_high
    assert corner.kvco_low < 0.8 * corner.kvco_high
