"""Release code and realignment bounds from first fb errors after trial releases."""

import math
from dataclasses import dataclass

from model import rtl

CYCLE = 1 / 4.0e9
CODES = range(8)
# the sampler's window delay is designed near 110 ps; only a tie of the scores at a flip reads it
WINDOW = 110e-12


class RealignError(ValueError):
    pass


@dataclass(frozen=True)
class Trial:
    code: int
    errors: tuple
    score: int
    hits: int


@dataclass(frozen=True)
class Release:
    """The chosen code, every code tried in order, and the bounds in seconds (late positive)."""
    code: int
    trials: tuple
    late: float
    early: float

    @property
    def errors(self):
        return next(trial.errors for trial in self.trials if trial.code == self.code)


def checked(errors, count=None):
    """Errors as a tuple of floats; a missing, short or non-finite set fails."""
    try:
        values = tuple(float(error) for error in errors)
    except (TypeError, ValueError):
        raise RealignError(f"the first errors {errors!r} are garbled") from None
    if not values:
        raise RealignError("no first errors")
    if count is not None and len(values) != count:
        raise RealignError(f"{len(values)} first errors, {count} expected")
    if not all(math.isfinite(value) for value in values):
        raise RealignError(f"a first error is not finite: {values}")
    return values


def trial(code, errors, window=WINDOW):
    """Score and in-window count of one code's trials.

    A late comparison (fb still low at ref2x) scores +1 and an early one -1, as in pll_seq.
    """
    errors = checked(errors)
    score = sum(1 if error >= 0 else -1 for error in errors)
    hits = sum(1 for error in errors if abs(error) < window)
    return Trial(code, errors, score, hits)


def calibrate(errors_at, start, steps, window=WINDOW, count=None):
    """The release code by pll_seq's search, with errors_at(code) giving one error per trial.

    The search starts at start and moves one code toward the sign of the score until the sign
    flips, the score is zero, steps moves are made or the code range ends.  At a flip the code
    whose score is nearer zero is kept, then the one with more in-window comparisons, then the
    early one.  Returns the chosen code and the trials in the order they ran.
    """
    if start not in CODES:
        raise RealignError(f"start code {start} is not a release code")
    code = start
    trials = []
    last = None
    while True:
        current = trial(code, checked(errors_at(code), count), window)
        trials.append(current)
        late = current.score > 0
        flipped = last is not None and late != (last.score > 0)
        if (current.score == 0 or flipped or len(trials) - 1 == steps
                or (late and code == CODES[-1]) or (not late and code == CODES[0])):
            break
        last = current
        code += 1 if late else -1

    if flipped:
        size, last_size = abs(current.score), abs(last.score)
        if size != last_size:
            keep = size < last_size
        elif current.hits != last.hits:
            keep = current.hits > last.hits
        else:
            keep = not late
        if not keep:
            code = last.code
    return code, tuple(trials)


def cycle_bounds(errors, cycle=CYCLE):
    """Late and early bounds over a whole tank cycle from errors at phases spread over it.

    The first error spans at most one VCO cycle over the tank phase, so no phase is later than
    the earliest error plus a cycle nor earlier than the latest less a cycle.  A spread of more
    than a cycle breaks that premise and fails.
    """
    errors = checked(errors)
    if len(errors) < 2:
        raise RealignError("a bound over the cycle needs two phases or more")
    spread = max(errors) - min(errors)
    if spread > cycle:
        raise RealignError(f"the first errors spread {spread * 1e12:.1f} ps, more than one VCO cycle")
    return min(errors) + cycle, max(errors) - cycle


def extremes(errors):
    """Latest and earliest of first errors swept over the whole tank cycle, which relock starts from."""
    errors = checked(errors)
    if len(errors) < 2:
        raise RealignError("the extremes of a sweep need two phases or more")
    return max(errors), min(errors)


def release(errors_at, start, steps, window=WINDOW, count=None, cycle=CYCLE):
    """Calibrated code and the bounds of its errors over the cycle."""
    code, trials = calibrate(errors_at, start, steps, window, count)
    chosen = next(item for item in trials if item.code == code)
    late, early = cycle_bounds(chosen.errors, cycle)
    return Release(code, trials, late, early)


def search_limits(folder=rtl.RTL):
    """CAL_START_CODE and CAL_STEPS of pll_seq as pll_ctrl builds it."""
    seq = rtl.sequencer(folder)
    start, steps = seq["CAL_START_CODE"], seq["CAL_STEPS"]
    if start not in CODES or steps < 0:
        raise RealignError(f"CAL_START_CODE = {start} and CAL_STEPS = {steps} are out of range")
    return start, steps
