import struct
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import pllbench  # noqa: E402


def square(frequency, stop, delay=0.0, step=1e-12):
    t = np.arange(0, stop, step)
    return t, np.where(np.sin(2 * np.pi * frequency * (t - delay)) >= 0, 1.2, 0.0)


# edges

def test_crossings_interpolate_between_samples():
    t = np.array([0.0, 1.0, 2.0, 3.0])
    v = np.array([0.0, 1.0, 0.0, 1.0])
    assert pllbench.crossings(t, v, 0.25, "rise") == pytest.approx([0.25, 2.25])
    assert pllbench.crossings(t, v, 0.25, "fall") == pytest.approx([1.75])


def test_crossings_tell_rising_from_falling():
    t = np.linspace(0, 1e-9, 1001)
    omega = 2 * np.pi * 2e9
    v = 0.6 + 0.6 * np.sin(omega * t - 0.3)
    assert pllbench.crossings(t, v, 0.6, "rise")[0] == pytest.approx(0.3 / omega, abs=1e-13)
    assert pllbench.crossings(t, v, 0.6, "fall")[0] == pytest.approx((np.pi + 0.3) / omega, abs=1e-13)


@pytest.mark.parametrize("t, v", [
    ([], []),
    ([0.0, 1.0], [0.0]),
    ([0.0, 1.0, 2.0], [0.0, np.nan, 1.0]),
    ([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]),
])
def test_crossings_reject_bad_waveforms(t, v):
    with pytest.raises(pllbench.MeasureError):
        pllbench.crossings(t, v, 0.5)


def test_crossings_reject_unknown_edge():
    with pytest.raises(pllbench.MeasureError):
        pllbench.crossings([0.0, 1.0], [0.0, 1.0], 0.5, "both")


# phase error

def test_phase_error_sign_follows_late_feedback():
    reference = np.arange(10) * 8e-9
    assert pllbench.phase_errors(reference, reference + 1.2e-9) == pytest.approx(np.full(10, 1.2e-9))
    assert pllbench.phase_errors(reference, reference - 0.3e-9) == pytest.approx(np.full(10, -0.3e-9))


def test_phase_error_pairs_nearest_edge():
    reference = np.arange(10) * 8e-9
    feedback = reference[2:6] + np.array([3.9e-9, -3.9e-9, 0.1e-9, -0.1e-9])
    assert pllbench.phase_errors(reference, feedback) == pytest.approx([3.9e-9, -3.9e-9, 0.1e-9, -0.1e-9])


def test_phase_error_needs_edges():
    with pytest.raises(pllbench.MeasureError):
        pllbench.phase_errors([0.0], [0.1])
    with pytest.raises(pllbench.MeasureError):
        pllbench.phase_errors([0.0, 8e-9], [])
    with pytest.raises(pllbench.MeasureError):
        pllbench.phase_errors([0.0, 8e-9], [80e-9])


# pair means, drift and final error

def test_pair_means_cancel_alternation():
    errors = np.array([150, 50, 150, 50, 110, 30]) * 1e-12
    assert pllbench.pair_means(errors) == pytest.approx(np.array([100, 100, 70]) * 1e-12)


def test_drift_is_peak_to_peak_of_last_pairs():
    steady = [100e-12, 60e-12] * 8
    assert pllbench.drift(steady) == pytest.approx(0.0, abs=1e-18)
    rising = np.repeat(np.arange(10) * 2e-12, 2)
    assert pllbench.drift(rising) == pytest.approx(14e-12)
    assert pllbench.drift(rising[::-1].copy()) == pytest.approx(14e-12)


def test_drift_needs_eight_pairs():
    with pytest.raises(pllbench.MeasureError):
        pllbench.drift([1e-12] * 15)


def test_final_error_takes_largest_magnitude_either_sign():
    errors = np.array([900] + [5] * 14 + [-40, 30]) * 1e-12
    assert pllbench.final_error(errors) == pytest.approx(40e-12)
    assert pllbench.final_error(-errors) == pytest.approx(40e-12)
    assert pllbench.final_error(errors[::-1].copy()) == pytest.approx(900e-12)


def test_final_error_rejects_short_or_nan():
    with pytest.raises(pllbench.MeasureError):
        pllbench.final_error([1e-12] * 15)
    with pytest.raises(pllbench.MeasureError):
        pllbench.final_error([1e-12] * 15 + [np.nan])


# frequency and divide ratio

def test_frequency_of_a_square_wave():
    t, v = square(4e9, 5e-9)
    assert pllbench.edge_frequency(pllbench.crossings(t, v, 0.6)) == pytest.approx(4e9, rel=1e-3)


def test_divide_ratio_counts_fast_periods():
    fast = np.arange(0, 2000) * 0.25e-9
    slow = np.arange(0, 12) * 8e-9 + 0.1e-9
    assert pllbench.divide_ratio(fast, slow) == 32.0
    assert pllbench.divide_ratio(fast, slow[::2].copy()) == 64.0
    assert pllbench.divide_ratio(fast[::2].copy(), slow) == 16.0


def test_divide_ratio_sees_one_missing_edge():
    fast = np.delete(np.arange(0, 2000) * 0.25e-9, 100)
    slow = np.arange(0, 12) * 8e-9 + 0.1e-9
    assert pllbench.divide_ratio(fast, slow) == pytest.approx(351 / 11)


def test_divide_ratio_rejects_short_runs():
    with pytest.raises(pllbench.MeasureError):
        pllbench.divide_ratio([0.0, 1.0], [0.5])
    with pytest.raises(pllbench.MeasureError):
        pllbench.divide_ratio([0.5, 1.0], [0.0, 2.0])


# raw files

def write_raw(path, names, rows, points=None):
    header = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {len(rows) if points is None else points}",
              "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    body = b"".join(struct.pack(f"<{len(row)}d", *row) for row in rows)
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body)


def test_read_raw_gives_named_columns(tmp_path):
    path = tmp_path / "a.raw"
    write_raw(path, ["time", "v(fb)"], [(0.0, 0.1), (1e-9, 1.1), (2e-9, 0.2)])
    data = pllbench.read_raw(path)
    assert data["time"] == pytest.approx([0.0, 1e-9, 2e-9])
    assert data["v(fb)"] == pytest.approx([0.1, 1.1, 0.2])


def test_read_raw_rejects_cut_or_foreign_files(tmp_path):
    cut = tmp_path / "cut.raw"
    write_raw(cut, ["time", "v(fb)"], [(0.0, 0.1)], points=3)
    with pytest.raises(pllbench.MeasureError):
        pllbench.read_raw(cut)
    text = tmp_path / "text.raw"
    text.write_text("Title: x\nValues:\n0 0\n")
    with pytest.raises(pllbench.MeasureError):
        pllbench.read_raw(text)
    with pytest.raises(FileNotFoundError):
        pllbench.read_raw(tmp_path / "missing.raw")


# worst pick and sign

def test_farthest_picks_either_side_in_both_orders():
    assert pllbench.farthest([32.0, 31.5], 32) == 31.5
    assert pllbench.farthest([31.5, 32.0], 32) == 31.5
    assert pllbench.farthest([32.25, 31.9], 32) == 32.25
    assert pllbench.farthest([31.9, 32.25], 32) == 32.25


def test_farthest_rejects_empty_or_nan():
    with pytest.raises(pllbench.MeasureError):
        pllbench.farthest([], 32)
    with pytest.raises(pllbench.MeasureError):
        pllbench.farthest([32.0, np.nan], 32)


def test_right_sign_needs_both_corrections():
    assert pllbench.right_sign(-300e-12, 300e-12, -2e-3, 2e-3) == 1
    assert pllbench.right_sign(-300e-12, 300e-12, 2e-3, -2e-3) == 0
    assert pllbench.right_sign(-300e-12, 300e-12, -2e-3, -1e-3) == 0
    assert pllbench.right_sign(300e-12, -300e-12, -2e-3, 2e-3) == 0
    with pytest.raises(pllbench.MeasureError):
        pllbench.right_sign(-300e-12, 300e-12, np.nan, 2e-3)
