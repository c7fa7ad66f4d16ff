import re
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


CASES = Path(__file__).resolve().parent / "cases"
RTL = CASES / "wake_rtl"


def test_logic_waits_of_the_design():
    assert wake.logic_waits() == {"WAKE_WAIT_CYCLES": 7, "PUMP_SETTLE_CYCLES": 5}


def test_logic_waits_take_the_control_block_overrides():
    assert wake.logic_waits(RTL / "seq.sv", RTL / "ctrl_plain.sv") == {"WAKE_WAIT_CYCLES": 9, "PUMP_SETTLE_CYCLES": 4}
    assert wake.logic_waits(RTL / "seq.sv", RTL / "ctrl_parameter.sv") == {"WAKE_WAIT_CYCLES": 11, "PUMP_SETTLE_CYCLES": 4}
    assert wake.logic_waits(RTL / "seq.sv", RTL / "ctrl_literal.sv") == {"WAKE_WAIT_CYCLES": 9, "PUMP_SETTLE_CYCLES": 6}


@pytest.mark.parametrize("sequencer, control", [
    ("seq_missing.sv", "ctrl_plain.sv"),
    ("seq_garbled.sv", "ctrl_plain.sv"),
    ("seq.sv", "ctrl_garbled.sv"),
    ("absent.sv", "ctrl_plain.sv"),
])
def test_missing_or_garbled_waits_fail(sequencer, control):
    with pytest.raises((pllbench.BenchError, OSError)):
        wake.logic_waits(RTL / sequencer, RTL / control)


def test_sequence_places_hold_and_wake_by_whole_cycles():
    times = wake.sequence({"WAKE_WAIT_CYCLES": 13, "PUMP_SETTLE_CYCLES": 7}, 19e-9)
    assert times["en"] == pytest.approx(19e-9)
    assert times["hold"] == pytest.approx(19e-9 + 208e-9)
    assert times["wake"] == pytest.approx(19e-9 + 320e-9)


def test_tank_phase_of_a_known_tone():
    t = np.arange(0, 5e-9, 1e-12)
    tone = np.sin(2 * np.pi * 4e9 * (t - 0.1e-9))
    # rising zero crossings at 0.1 ns + k 250 ps
    assert wake.tank_phase(t, tone, 2.1e-9 + 62.5e-12) == pytest.approx(90, abs=1)
    assert wake.tank_phase(t, tone, 2.1e-9 + 187.5e-12) == pytest.approx(270, abs=1)
    assert wake.tank_phase(t, -tone, 2.1e-9 + 62.5e-12) == pytest.approx(270, abs=1)
    with pytest.raises(pllbench.MeasureError):
        wake.tank_phase(t, tone, 4.99e-9)


def test_widest_gap_between_phases():
    assert wake.widest_gap([0, 90, 180, 270]) == pytest.approx(90)
    assert wake.widest_gap([270, 0, 180, 90]) == pytest.approx(90)
    assert wake.widest_gap([10, 20, 30, 40]) == pytest.approx(330)
    assert wake.widest_gap([350, 80, 170, 260]) == pytest.approx(90)
    with pytest.raises(pllbench.MeasureError):
        wake.widest_gap([0, np.nan])
    with pytest.raises(pllbench.MeasureError):
        wake.widest_gap([0])


def test_calibrated_code_of_known_means():
    # +922 ps at code 1 is -78 ps at code 5, and +209 ps is -41 ps at code 2
    assert wake.calibrated_code([922, 922], 1, 250) == 5
    assert wake.calibrated_code([1050, 794], 1, 250) == 5
    assert wake.calibrated_code([794, 1050], 1, 250) == 5
    assert wake.calibrated_code([209], 1, 250) == 2
    # measured at code 5, the same edge asks for the same code
    assert wake.calibrated_code([-78], 5, 250) == 5
    # the mean is read, not the worst
    assert wake.calibrated_code([400, -100], 1, 250) == 2
    # a tie goes to the lower code, and the range ends at 0 and 7
    assert wake.calibrated_code([125], 1, 250) == 1
    assert wake.calibrated_code([3000], 1, 250) == 7
    assert wake.calibrated_code([-600], 1, 250) == 0
    # the bench's own step, in ps like its errors
    assert wake.calibrated_code([126.3, 189.8, 0.7, 63.1], 4) == 4
    assert wake.calibrated_code([875.3, 937.8, 750.2, 812.0], 1) == 4


def test_calibrated_code_refuses_bad_input():
    with pytest.raises(pllbench.MeasureError):
        wake.calibrated_code([], 1, 250)
    with pytest.raises(pllbench.MeasureError):
        wake.calibrated_code([100, np.nan], 1, 250)
    with pytest.raises(pllbench.MeasureError):
        wake.calibrated_code([100], 8, 250)


def figures(error, start, recovery):
    return {"first_fb_error_ps": error, "vco_start_ns": start, "pump_recovery_ns": recovery}


def test_worst_over_phases_in_either_order():
    one = figures(-120.0, 90.0, 40.0)
    two = figures(310.0, 70.0, 56.0)
    for order in ([one, two], [two, one]):
        result = wake.worst(order)
        assert result["first_fb_error_ps"] == 310.0
        assert result["first_fb_error_max_ps"] == 310.0
        assert result["first_fb_error_min_ps"] == -120.0
        assert result["first_fb_error_spread_ps"] == 430.0
        assert result["vco_start_ns"] == 90.0
        assert result["pump_recovery_ns"] == 56.0
    assert wake.worst([figures(-400.0, 1, 1), figures(310.0, 1, 1)])["first_fb_error_ps"] == -400.0
    with pytest.raises(pllbench.MeasureError):
        wake.worst([])
    with pytest.raises(pllbench.MeasureError):
        wake.worst([figures(np.nan, 1, 1)])


def test_waits_that_are_outlasted_fail():
    waits = {"WAKE_WAIT_CYCLES": 13, "PUMP_SETTLE_CYCLES": 7}
    assert wake.wait_failures(figures(0, 207.0, 111.0), waits) == []
    late_start = wake.wait_failures(figures(0, 209.0, 111.0), waits)
    late_pump = wake.wait_failures(figures(0, 207.0, 113.0), waits)
    assert len(late_start) == 1 and "oscillator" in late_start[0]
    assert len(late_pump) == 1 and "pump" in late_pump[0]
    assert len(wake.wait_failures(figures(0, np.nan, np.nan), waits)) == 2


def test_start_code(monkeypatch):
    monkeypatch.delenv("WAKE_START_CODE", raising=False)
    assert wake.start_code(False) == 1
    monkeypatch.setenv("WAKE_START_CODE", "5")
    assert wake.start_code(True) == 5
    with pytest.raises(pllbench.BenchError):
        wake.start_code(False)
    for text in ("8", "five", ""):
        monkeypatch.setenv("WAKE_START_CODE", text)
        with pytest.raises(pllbench.BenchError):
            wake.start_code(True)


def test_kick_train_and_its_phase():
    points = np.array(wake.kick_train(10e-9, 22e-9, 62.5e-12, -1).split(), dtype=float).reshape(-1, 2)
    rises = points[1:][(points[1:, 1] != 0) & (np.roll(points[1:, 1], 1) == 0)]
    assert rises[:, 0] == pytest.approx([10.0725e-9, 14.0725e-9, 18.0725e-9])
    assert np.all(points[:, 1] <= 0) and points[:, 1].min() == pytest.approx(-2e-6)
    assert [wake.kick_phase(*kick) for kick in wake.KICKS] == pytest.approx([0, 90, 180, 270])


def test_deck_carries_the_duty_code():
    env = {"header": "header.spice", "netlist": "cells.spice", "vdd": 1.2}
    ports = wake.pll_ports()
    times = wake.sequence(wake.logic_waits(), 19e-9)

    def duty_levels(**duty):
        text = wake.wake_deck(env, 13, 0.6, times, 300e-9, 10e-12, ports, 5, wake.KICKS[1], **duty)
        return {int(bit): float(level) for bit, level in re.findall(r"^vduty(\d) duty\d 0 (\S+)$", text, re.M)}

    # code 0x84: sign bit and magnitude 4
    assert duty_levels(duty=0x84) == {0: 0, 1: 0, 2: 1.2, 3: 0, 4: 0, 5: 0, 6: 0, 7: 1.2}
    assert duty_levels() == {bit: 0 for bit in range(8)}
