import dataclasses
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import rtl, sequence  # noqa: E402

CASE = ROOT / "tests" / "cases" / "rtl"
CYCLE = 16e-9
FILTER = {"r1": 4e3, "c1": 130e-12, "c2": 5e-12, "r3": 1.5e3, "c3": 2e-12, "cload": 0.8e-12}


@pytest.fixture
def copy(tmp_path):
    folder = tmp_path / "rtl"
    shutil.copytree(CASE, folder)
    return folder


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def test_parameters_of_a_known_file():
    seq = rtl.sequencer(CASE)
    assert seq["BIAS_CYCLES"] == 125
    assert seq["WAKE_WAIT_CYCLES"] == 13
    assert seq["TRIM_SETTLE_CYCLES"] == 13
    assert seq["TRIM_READ_CYCLES"] == 32
    waits = sequence.read_waits(CASE)
    assert (waits.band_window, waits.acquire_window) == (128, 64)
    assert waits.lock_comparisons == 64
    assert waits.release_calibration == 0


def test_the_built_logic_reads():
    waits = sequence.read_waits()
    assert all(value > 0 for name, value in dataclasses.asdict(waits).items() if name != "release_calibration")


def test_the_parent_override_wins(copy):
    edit(copy / "pll_ctrl.sv", "WAKE_WAIT_CYCLES = 13", "WAKE_WAIT_CYCLES = 20")
    assert sequence.read_waits(copy).wake_wait == 20


@pytest.mark.parametrize("old, new", [
    ("  parameter int PUMP_SETTLE_CYCLES  = 7,\n", ""),
    ("PUMP_SETTLE_CYCLES  = 7", "PUMP_SETTLE_CYCLES  = 7x"),
    ("PUMP_SETTLE_CYCLES  = 7", "PUMP_SETTLE_CYCLES  = SEVEN"),
    ("8'd127", "8'dz"),
    ("lock_length    <= 2'd2;", "lock_length    <= LENGTH;"),
])
def test_a_missing_or_garbled_parameter_fails(copy, old, new):
    target = copy / ("pll_regs.sv" if "lock_length" in old else "pll_seq.sv")
    edit(target, old, new)
    with pytest.raises(rtl.RtlError):
        sequence.read_waits(copy)


def test_a_missing_file_fails(copy):
    (copy / "pll_ctrl.sv").unlink()
    with pytest.raises(rtl.RtlError):
        sequence.read_waits(copy)


def test_wake_counts_the_logic_from_the_request():
    # 3 synchroniser cycles, 13 + 7 waits, the wake register, 3 ref2x periods of realign and the first comparison
    assert sequence.wake_to_comparison(125e6, sequence.read_waits(CASE)) == pytest.approx(24 * CYCLE + 4 * 8e-9, abs=1e-15)


def test_relock_grows_by_exactly_the_added_wake_cycles(copy):
    edit(copy / "pll_ctrl.sv", "WAKE_WAIT_CYCLES = 13", "WAKE_WAIT_CYCLES = 20")
    short = sequence.relock(0.3e-9, 1e-3, 400e-6, 150e6, 125e6, FILTER, sequence.read_waits(CASE))
    long = sequence.relock(0.3e-9, 1e-3, 400e-6, 150e6, 125e6, FILTER, sequence.read_waits(copy))
    assert long - short == pytest.approx(7 * CYCLE, abs=1e-15)


def test_relock_settles_longer_from_a_larger_error_of_either_sign():
    waits = sequence.read_waits(CASE)
    small = sequence.relock(0.1e-9, 1e-3, 400e-6, 150e6, 125e6, FILTER, waits)
    assert sequence.relock(0.9e-9, 1e-3, 400e-6, 150e6, 125e6, FILTER, waits) > small
    assert sequence.relock(-0.9e-9, 1e-3, 400e-6, 150e6, 125e6, FILTER, waits) > small


def test_cold_lock_takes_its_steps_from_the_logic(copy):
    waits = sequence.read_waits(CASE)
    total, band, steps = sequence.cold_lock(lambda b: 3.7e9 + 0.04e9 * b, lambda b: 0.6, 1.2,
                                            400e-6, 150e6, 125e6, FILTER, 0.6, waits=waits)
    assert band == 7
    assert steps["bias"] == pytest.approx(125 * CYCLE)
    assert steps["start"] == pytest.approx(13 * CYCLE)
    assert steps["band_search"] == pytest.approx(4 * (19 + 128) * CYCLE)
    assert steps["duty_trim"] == pytest.approx(8 * (13 + 32) * CYCLE)
    assert steps["fine_lock"] == pytest.approx(64 * 8e-9 + 3 * CYCLE)
    assert steps["release_calibration"] == 0
    assert total == pytest.approx(sum(steps.values()))

    edit(copy / "pll_seq.sv", "10'd13", "10'd20")
    longer = sequence.cold_lock(lambda b: 3.7e9 + 0.04e9 * b, lambda b: 0.6, 1.2,
                                400e-6, 150e6, 125e6, FILTER, 0.6, waits=sequence.read_waits(copy))
    assert longer[0] - total == pytest.approx(8 * 7 * CYCLE)


CAL = ("  parameter int REBASE_CYCLES = 6,\n  parameter int CAL_TRIALS = 3,\n  parameter int CAL_STEPS = 4,\n  parameter int TRIAL_OFF_CYCLES = 3,\n"
       "  parameter int TRIAL_SKIP_CYCLES = 2,\n  parameter int TRIAL_READ_CYCLES = 2,\n")


def test_release_calibration_is_codes_times_trials_times_length(copy):
    edit(copy / "pll_seq.sv", "  /* trim */\n", CAL)
    waits = sequence.read_waits(copy)
    # a trial: 2 + off 3 + wake 13 + pump 7 + re-base 6 + skip 2 + read 2 = 35 cycles, five codes of
    # three trials, then the pump wait, re-base, 32 cycles of lock and the flag cycles
    assert waits.release_calibration == 5 * 3 * 35 + 7 + 6 + 32 + 3
    steps = sequence.cold_lock(lambda b: 3.7e9 + 0.04e9 * b, lambda b: 0.6, 1.2,
                               400e-6, 150e6, 125e6, FILTER, 0.6, waits=waits)[2]
    assert steps["release_calibration"] == pytest.approx(573 * CYCLE)

    edit(copy / "pll_seq.sv", "CAL_TRIALS = 3", "CAL_TRIALS = 6")
    assert sequence.read_waits(copy).release_calibration == 5 * 6 * 35 + 48


@pytest.mark.parametrize("parameters", [
    "  parameter int CAL_TRIALS = 8,\n",
    CAL.replace("CAL_STEPS = 4", "CAL_STEPS = $clog2(16)"),
])
def test_a_release_calibration_the_model_cannot_read_fails(copy, parameters):
    edit(copy / "pll_seq.sv", "  /* trim */\n", parameters)
    with pytest.raises(rtl.RtlError):
        sequence.read_waits(copy)
