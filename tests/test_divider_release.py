import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import divider_release  # noqa: E402
import pllbench  # noqa: E402

VDD = 1.2
STEP = 2e-12


def pulse(t, edges, level=VDD, rise=40e-12):
    """Alternating rising and falling edges with linear ramps, starting low."""
    v = np.zeros_like(t)
    for number, edge in enumerate(edges):
        ramp = np.clip((t - edge) / rise + 0.5, 0, 1) * level
        v = v + ramp if number % 2 == 0 else v - ramp
    return v


def record(fb_edges, release=1.5e-9, stop=20e-9):
    t = np.arange(0, stop, STEP)
    return t, pulse(t, [release]), pulse(t, fb_edges)


def test_first_feedback_of_a_known_record():
    # first edge 8.3 ns after the release, 40 % high, then one whole period
    t, rstb, fb = record([9.8e-9, 13.0e-9, 17.8e-9])
    found = divider_release.first_feedback(t, rstb, fb, VDD)
    assert found["release"] == pytest.approx(1.5e-9, abs=1e-13)
    assert found["delay"] == pytest.approx(8.3e-9, abs=1e-13)
    assert found["period"] == pytest.approx(8e-9, abs=1e-13)
    assert found["duty"] == pytest.approx(0.4, abs=1e-4)


def test_a_later_edge_reads_later():
    early = divider_release.first_feedback(*record([9.8e-9, 13.8e-9, 17.8e-9]), VDD)
    late = divider_release.first_feedback(*record([10.05e-9, 14.05e-9, 18.05e-9]), VDD)
    assert late["delay"] - early["delay"] == pytest.approx(250e-12, abs=1e-13)


def test_an_extra_edge_in_the_period_fails():
    t, rstb, fb = record([9.8e-9, 11.0e-9, 12.0e-9, 13.8e-9, 17.8e-9])
    with pytest.raises(pllbench.MeasureError):
        divider_release.first_feedback(t, rstb, fb, VDD)


def test_a_period_one_cycle_long_fails():
    t, rstb, fb = record([9.8e-9, 13.8e-9, 18.05e-9])
    with pytest.raises(pllbench.MeasureError):
        divider_release.first_feedback(t, rstb, fb, VDD)


def test_a_missing_second_edge_fails():
    t, rstb, fb = record([9.8e-9, 13.8e-9])
    with pytest.raises(pllbench.MeasureError):
        divider_release.first_feedback(t, rstb, fb, VDD)


def test_an_edge_before_the_release_fails():
    t, rstb, fb = record([1.0e-9, 1.2e-9, 9.8e-9, 13.8e-9, 17.8e-9])
    with pytest.raises(pllbench.MeasureError):
        divider_release.first_feedback(t, rstb, fb, VDD)


def test_fb_high_from_the_start_fails():
    t, rstb, fb = record([9.8e-9, 13.8e-9, 17.8e-9])
    with pytest.raises(pllbench.MeasureError):
        divider_release.first_feedback(t, rstb, VDD - fb, VDD)


def test_a_second_release_fails():
    t, rstb, fb = record([9.8e-9, 13.8e-9, 17.8e-9])
    rstb = pulse(t, [1.5e-9, 2.0e-9, 2.5e-9])
    with pytest.raises(pllbench.MeasureError):
        divider_release.first_feedback(t, rstb, fb, VDD)


def test_measure_needs_the_release_and_fb():
    t, rstb, fb = record([9.8e-9, 13.8e-9, 17.8e-9])
    with pytest.raises(pllbench.MeasureError):
        divider_release.measure({"time": t, "v(fb)": fb}, VDD)


def test_steps_are_positive_when_the_larger_code_is_earlier():
    steps = divider_release.code_steps([8.60e-9, 8.35e-9, 8.08e-9])
    assert steps == pytest.approx([250e-12, 270e-12], abs=1e-15)
    assert np.all(divider_release.code_steps([8.08e-9, 8.35e-9, 8.60e-9]) < 0)


def test_step_error_takes_the_worst_of_either_sign():
    assert divider_release.step_error([250e-12, 215e-12, 262e-12]) == pytest.approx(35e-12)
    assert divider_release.step_error([262e-12, 285e-12, 250e-12]) == pytest.approx(35e-12)
    assert divider_release.step_error([-250e-12]) == pytest.approx(500e-12)


def test_garbled_delays_fail():
    with pytest.raises(pllbench.MeasureError):
        divider_release.code_steps([8.3e-9])
    with pytest.raises(pllbench.MeasureError):
        divider_release.code_steps([8.3e-9, np.nan])
    with pytest.raises(pllbench.MeasureError):
        divider_release.step_error([])


def realign_record(fb_edges, release=12.6e-9, stop=22e-9):
    """ref2x rising at 4.5 ns and every 8 ns after, rstb released once, and fb."""
    t = np.arange(0, stop, STEP)
    ref2x = pulse(t, [4.5e-9, 8.5e-9, 12.5e-9, 16.5e-9, 20.5e-9])
    return {"time": t, "v(ref2x)": ref2x, "v(rstb)": pulse(t, [release]), "v(fb)": pulse(t, fb_edges)}


def test_release_error_of_a_known_record():
    late = divider_release.release_error(realign_record([20.63e-9]), VDD)
    assert late["release"] == pytest.approx(12.6e-9, abs=1e-13)
    assert late["error"] == pytest.approx(130e-12, abs=1e-13)
    early = divider_release.release_error(realign_record([20.28e-9]), VDD)
    assert early["error"] == pytest.approx(-220e-12, abs=1e-13)


@pytest.mark.parametrize("drop", ["v(ref2x)", "v(fb)", "v(rstb)", "time"])
def test_release_error_needs_every_wave(drop):
    data = realign_record([20.63e-9])
    del data[drop]
    with pytest.raises(pllbench.MeasureError):
        divider_release.release_error(data, VDD)


def test_release_error_fails_without_a_clean_release():
    with pytest.raises(pllbench.MeasureError):
        divider_release.release_error(realign_record([]), VDD)
    with pytest.raises(pllbench.MeasureError):
        divider_release.release_error(realign_record([10e-9, 12e-9, 20.6e-9]), VDD)
    data = realign_record([20.63e-9])
    data["v(rstb)"] = np.zeros_like(data["time"])
    with pytest.raises(pllbench.MeasureError):
        divider_release.release_error(data, VDD)


def test_one_builder_serves_both_decks():
    env = {"vdd": 1.2, "header": "header.spice", "netlist": "cells.spice"}
    chain = divider_release.chain_deck(env, 1, 0)
    aligned = divider_release.realign_deck(env, 4, 90, 12.6e-9)
    aim = divider_release.realign_deck(env, 4, 0, 12.6e-9, aim=True)
    assert "realign" not in chain and "vrstb rstb_src" in chain
    assert "xrealign ref2x wake rstb rstb_pfd vdd 0 realign" in aligned
    assert "vrel0 rel0 0 0" in aligned and "vrel2 rel2 0 1.2" in aligned
    for text in (chain, aligned, aim):
        assert "set num_threads=1" in text
        assert "xdiv2 inp inn en rstb rel0 ib0 q2p q2n vdd 0 div2_cml" in text
    # 90 degrees at 12.6 ns, 50.4 cycles after zero
    assert "sin(1.2 0.175 4e+09 0 0 306.0000)" in aligned
    assert "sin(1.2 0 4e+09" in aim


def test_release_time_needs_one_rise():
    data = realign_record([20.63e-9])
    assert divider_release.release_time(data, VDD) == pytest.approx(12.6e-9, abs=1e-13)
    data["v(rstb)"] = pulse(data["time"], [1e-9, 2e-9, 12.6e-9])
    with pytest.raises(pllbench.MeasureError):
        divider_release.release_time(data, VDD)


def test_phase_offset_wraps_round_the_cycle(tmp_path):
    runs = divider_release.ReleaseRuns({"vdd": 1.2}, tmp_path)
    runs.release = 12.6e-9
    runs.found = {3: [{"release": 12.6e-9 + 10e-12}, {"release": 12.6e-9 - 240e-12}, {"release": 12.6e-9 + 20e-12}]}
    assert runs.phase_offset() == pytest.approx(28.8)


def test_calibrated_release_runs_the_search_from_the_rtl(monkeypatch, tmp_path):
    asked = []

    def errors(self, code):
        asked.append((code, self.workers))
        return [(error - (code - 3) * 250) * 1e-12 for error in (376, 440, 251, 313)]

    monkeypatch.setattr(divider_release.ReleaseRuns, "errors", errors)
    monkeypatch.setattr(divider_release.realign, "search_limits", lambda: (3, 3))
    code, trials, runs = divider_release.calibrated_release({"vdd": 1.2}, tmp_path, 2)
    assert code == 4
    assert asked == [(3, 2), (4, 2), (5, 2)]
    assert [trial.code for trial in trials] == [3, 4, 5]
    assert runs.workdir == tmp_path

    # early at every phase from the start code moves the search down
    asked.clear()
    monkeypatch.setattr(divider_release.ReleaseRuns, "errors",
                        lambda self, code: asked.append(code) or [((2 - code) * 250 + 60) * 1e-12] * 4)
    code, _, _ = divider_release.calibrated_release({"vdd": 1.2}, tmp_path)
    assert asked == [3, 2] and code == 2


def test_a_short_release_run_fails_the_search(monkeypatch, tmp_path):
    monkeypatch.setattr(divider_release.ReleaseRuns, "errors", lambda self, code: [10e-12] * 3)
    monkeypatch.setattr(divider_release.realign, "search_limits", lambda: (3, 3))
    with pytest.raises(divider_release.realign.RealignError):
        divider_release.calibrated_release({"vdd": 1.2}, tmp_path)
