import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
from model import realign  # noqa: E402

PS = 1e-12


def shifted(base):
    """First errors at each code when every code moves the first edge one cycle earlier than the one below."""
    def errors_at(code):
        return [error - (code - 3) * realign.CYCLE for error in base]
    return errors_at


def test_a_late_start_steps_up_until_the_sign_flips():
    # at code 3 all four are late, at code 4 three of four, at code 5 all early
    code, trials = realign.calibrate(shifted([376 * PS, 440 * PS, 251 * PS, 313 * PS]), 3, 4)
    assert [trial.code for trial in trials] == [3, 4, 5]
    assert [trial.score for trial in trials] == [4, 4, -4]
    # equal scores at the flip, so code 4 with two errors in the window beats code 5 with one
    assert code == 4


def test_an_early_start_steps_down_until_the_sign_flips():
    code, trials = realign.calibrate(shifted([-400 * PS, -330 * PS, -460 * PS, -380 * PS]), 3, 4)
    assert [trial.code for trial in trials] == [3, 2, 1]
    assert [trial.score for trial in trials] == [-4, -4, 4]
    # code 2 has one error in the window (-80 ps) and code 1 two (100 and 40 ps)
    assert [trial.hits for trial in trials[1:]] == [1, 2]
    assert code == 1


def test_the_code_with_the_smaller_score_is_kept_at_a_flip():
    # code 4 scores +2 and code 5 scores -4, so the search ends back at code 4
    code, _ = realign.calibrate(shifted([300 * PS, 350 * PS, 200 * PS, 260 * PS]), 3, 4)
    assert code == 4
    # mirrored: code 3 scores -4 and code 2 scores +2, so code 2 is kept
    code, trials = realign.calibrate(shifted([-20 * PS, -40 * PS, -60 * PS, -300 * PS]), 3, 4)
    assert [trial.code for trial in trials] == [3, 2]
    assert code == 2


def test_a_zero_score_ends_the_search_at_once():
    code, trials = realign.calibrate(shifted([50 * PS, -50 * PS, 120 * PS, -120 * PS]), 3, 4)
    assert code == 3 and len(trials) == 1


def test_the_step_count_and_the_code_range_end_the_search():
    code, trials = realign.calibrate(shifted([2000 * PS] * 4), 3, 2)
    assert code == 5 and len(trials) == 3
    code, trials = realign.calibrate(shifted([-2000 * PS] * 4), 1, 4)
    assert code == 0 and len(trials) == 2


def test_an_equal_tie_keeps_the_early_code():
    # scores of 4 and one hit at both codes of the flip: the early code wins
    code, trials = realign.calibrate(shifted([50 * PS, 200 * PS, 120 * PS, 125 * PS]), 3, 4)
    assert [(trial.code, trial.score, trial.hits) for trial in trials] == [(3, 4, 1), (4, -4, 1)]
    assert code == 4
    code, trials = realign.calibrate(shifted([-50 * PS, -200 * PS, -130 * PS, -125 * PS]), 3, 4)
    assert [(trial.code, trial.score, trial.hits) for trial in trials] == [(3, -4, 1), (2, 4, 1)]
    assert code == 3


def test_cycle_bounds_in_either_order():
    errors = [126.3 * PS, 189.8 * PS, 0.7 * PS, 63.1 * PS]
    for order in (errors, errors[::-1]):
        late, early = realign.cycle_bounds(order)
        assert late == pytest.approx(250.7 * PS)
        assert early == pytest.approx(-60.2 * PS)


def test_a_spread_beyond_one_cycle_fails():
    with pytest.raises(realign.RealignError):
        realign.cycle_bounds([-10 * PS, 260 * PS])


@pytest.mark.parametrize("errors", [[], None, [1e-12, float("nan")], ["late", 1e-12], [1e-12]])
def test_garbled_or_missing_errors_fail(errors):
    with pytest.raises(realign.RealignError):
        realign.cycle_bounds(errors)


def test_extremes_of_a_sweep_with_a_runt_in_either_order():
    # the ss sweep at code 5: a runt band reaches +609.6 ps, far beyond one cycle from the earliest
    errors = [-127.8 * PS, 35.0 * PS, 609.6 * PS, 480.2 * PS, -60.0 * PS]
    for order in (errors, errors[::-1]):
        late, early = realign.extremes(order)
        assert late == pytest.approx(609.6 * PS)
        assert early == pytest.approx(-127.8 * PS)
    assert realign.extremes([40 * PS, 10 * PS]) == (40 * PS, 10 * PS)


@pytest.mark.parametrize("errors", [[], None, [1e-12, float("nan")], ["late", 1e-12], [1e-12], "1e-12"])
def test_extremes_of_a_missing_or_garbled_sweep_fail(errors):
    with pytest.raises(realign.RealignError):
        realign.extremes(errors)


@pytest.mark.parametrize("errors", [[], [1e-12, 2e-12, 3e-12], [1e-12, float("inf"), 0, 0], None])
def test_a_garbled_trial_fails_the_search(errors):
    with pytest.raises(realign.RealignError):
        realign.calibrate(lambda code: errors, 3, 4, count=4)


def test_release_gives_the_bounds_of_the_chosen_code():
    found = realign.release(shifted([376 * PS, 440 * PS, 251 * PS, 313 * PS]), 3, 4, count=4)
    assert found.code == 4
    assert found.errors == pytest.approx((126 * PS, 190 * PS, 1 * PS, 63 * PS))
    assert found.late == pytest.approx(251 * PS)
    assert found.early == pytest.approx(-60 * PS)


def test_search_limits_of_the_design_and_of_a_garbled_source(tmp_path):
    assert realign.search_limits() == (3, 4)
    with pytest.raises(Exception):
        realign.search_limits(tmp_path)
