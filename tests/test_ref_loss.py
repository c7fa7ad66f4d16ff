import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import pllbench  # noqa: E402

VDD = 1.2
HALF = pllbench.REF_PERIOD / 2


def pulses(t, edges, width=1e-9):
    v = np.zeros_like(t)
    for edge in edges:
        v[(t >= edge) & (t < edge + width)] = VDD
    return v


def stopped_reference(late_after=1.3e-9, hold_after=1.5e-9, droop=-2e-3, step=5e-12):
    """ref2x stops after 80 ns, fb runs on, dn_late and hold rise after the missed edge, vcap droops."""
    t = np.arange(0, 150e-9, step)
    reference = 6e-9 + np.arange(10) * HALF
    feedback = 6e-9 + np.arange(18) * HALF
    missed = reference[-1] + HALF
    vcap = 0.6 + droop * np.clip((t - missed) / 5e-9, 0, 1)
    vtune = 0.6 + 0.5 * droop * np.clip((t - missed) / 5e-9, 0, 1)
    return {"time": t, "v(ref2x)": pulses(t, reference), "v(fb)": pulses(t, feedback, 4e-9),
            "v(dn_late)": np.where(t > missed + late_after, VDD, 0.0),
            "v(hold)": np.where(t > missed + hold_after, VDD, 0.0), "v(vcap)": vcap, "v(vtune)": vtune}


def test_loss_reaction_times_from_the_missed_edge():
    late, hold, vcap_move, vtune_move = pllbench.loss_reaction(stopped_reference(), VDD)
    assert late == pytest.approx(1.3e-9, abs=10e-12)
    assert hold == pytest.approx(1.5e-9, abs=10e-12)
    assert vcap_move == pytest.approx(-2e-3, abs=1e-5)
    assert vtune_move == pytest.approx(-1e-3, abs=1e-5)


def test_loss_reaction_keeps_the_sign_of_a_rise():
    _, _, vcap_move, _ = pllbench.loss_reaction(stopped_reference(droop=3e-3), VDD)
    assert vcap_move == pytest.approx(3e-3, abs=1e-5)


def test_loss_reaction_needs_hold():
    data = stopped_reference()
    data["v(hold)"] = np.zeros_like(data["time"])
    with pytest.raises(pllbench.MeasureError):
        pllbench.loss_reaction(data, VDD)


def test_aligned_feedback_takes_the_mean_phase():
    t = np.arange(0, 60e-9, 5e-12)
    # rising comparisons 100 ps early and falling ones 100 ps late around 2.5 ns
    reference = 2.5e-9 + np.arange(7) * HALF + np.tile([-100e-12, 100e-12], 4)[:7]
    release, start = pllbench.aligned_feedback({"time": t, "v(ref2x)": pulses(t, reference)}, VDD, 50e-9)
    assert start == pytest.approx(2.5e-9 + 6 * HALF, abs=5e-12)
    assert release == pytest.approx(2.5e-9 + 5 * HALF + 3e-9, abs=5e-12)


def test_aligned_feedback_needs_four_edges():
    t = np.arange(0, 60e-9, 5e-12)
    with pytest.raises(pllbench.MeasureError):
        pllbench.aligned_feedback({"time": t, "v(ref2x)": pulses(t, [45e-9])}, VDD, 50e-9)


def test_aligned_feedback_needs_the_record_to_reach_the_release():
    t = np.arange(0, 45e-9, 5e-12)
    reference = 2.5e-9 + np.arange(6) * HALF
    with pytest.raises(pllbench.MeasureError):
        pllbench.aligned_feedback({"time": t, "v(ref2x)": pulses(t, reference)}, VDD, 50e-9)
