"""Cold-lock and relock times through the sequencer's own steps and decisions."""

from dataclasses import dataclass
from functools import lru_cache

import numpy as np

from model import loop, rtl

REF_CLOCK = 62.5e6
N = 32
WINDOW = (0.35, 0.65)

# duty code: the sign read, then seven magnitude bits
TRIM_STEPS = 7
# the sampler's retime can land past the next ref_clk edge, and flag_sync adds two cycles
FLAG_CYCLES = 3

# wake request to realign's release, counted from the standby bit of pll_regs
# settings_sync (sync2 in pll_ctrl): its first flop samples up to one ref_clk cycle after the
# write, its second one cycle later, and pll_seq leaves S_STANDBY on the edge after that
WAKE_SYNC_CYCLES = 3
# pll_seq's wake output is registered, one cycle behind S_WAKE_RELEASE
OUTPUT_CYCLES = 1
# realign's two synchroniser flops clock on falling ref2x edges and the latch sets on the next
# rising edge, each at most one ref2x period after the one before
REALIGN_PERIODS = 3


@dataclass(frozen=True)
class Waits:
    """The sequencer's counts, in ref_clk cycles unless named otherwise."""
    bias: int
    wake_wait: int
    pump_settle: int
    band_settle: int
    band_window: int
    band_target: int
    acquire_window: int
    acquire_min: int
    acquire_windows: int
    resteps: int
    trim_settle: int
    trim_read: int
    lock_comparisons: int
    release_calibration: int


CALIBRATION = ("CAL_TRIALS", "CAL_STEPS", "TRIAL_OFF_CYCLES", "TRIAL_SKIP_CYCLES", "TRIAL_READ_CYCLES")


def release_calibration_cycles(parameters, lock_comparisons):
    """The release calibration at cold lock at its longest, 0 where the RTL has none.

    Every step visits one more code, CAL_STEPS + 1 codes in all, each with CAL_TRIALS trials.
    A trial is two cycles of S_TRIAL_HOLD, the off time, the wake path with hold kept high
    (VCO wait, pump wait, re-base) and the skip and read.  The chosen code then relocks
    through the pump wait and re-base to lock_comparisons in-window comparisons; its settling
    into the window is left out, which the two codes more than a search needs cover.
    Any parameter named CAL_... or TRIAL_... belongs to it, and then all of CALIBRATION must
    be there and read, so that a calibration the model cannot count never reads as none.
    """
    named = [name for name in parameters.names() if name.startswith(("CAL_", "TRIAL_"))]
    if not named:
        return 0
    missing = [name for name in CALIBRATION if name not in named]
    if missing:
        raise rtl.RtlError(f"the release calibration parameters {', '.join(sorted(named))} lack {', '.join(missing)}")
    p = {name: parameters[name] for name in CALIBRATION + ("WAKE_WAIT_CYCLES", "PUMP_SETTLE_CYCLES", "REBASE_CYCLES")}
    trial = (2 + p["TRIAL_OFF_CYCLES"] + p["WAKE_WAIT_CYCLES"] + p["PUMP_SETTLE_CYCLES"] + p["REBASE_CYCLES"]
             + p["TRIAL_SKIP_CYCLES"] + p["TRIAL_READ_CYCLES"])
    relock = p["PUMP_SETTLE_CYCLES"] + p["REBASE_CYCLES"] + lock_comparisons // 2 + FLAG_CYCLES
    return (p["CAL_STEPS"] + 1) * p["CAL_TRIALS"] * trial + relock


def read_waits(folder=rtl.RTL):
    seq = rtl.sequencer(folder)
    band_window, acquire_window = rtl.pattern(
        folder, "pll_seq.sv", r"window\s*<=\s*\(state\s*==\s*S_BAND_COUNT\)\s*\?\s*(\d+\s*'\s*d\s*\d+)\s*:\s*(\d+\s*'\s*d\s*\d+)",
        "the counting window reload")
    base, = rtl.pattern(folder, "pll_seq.sv", r"lock_cycles\s*=\s*(\d+\s*'\s*d\s*\d+)\s*<<\s*lock_length",
                        "the lock length")
    length, = rtl.pattern(folder, "pll_regs.sv", r"lock_length\s*<=\s*(\d+\s*'\s*d\s*\d+)\s*;",
                          "the lock_length reset value")
    # inwin is read once a ref_clk cycle, over its two comparisons
    comparisons = 2 * (base << length)
    return Waits(
        bias=seq["BIAS_CYCLES"],
        wake_wait=seq["WAKE_WAIT_CYCLES"],
        pump_settle=seq["PUMP_SETTLE_CYCLES"],
        band_settle=seq["BAND_SETTLE_CYCLES"],
        # the window counter reloads with one less than its length
        band_window=band_window + 1,
        band_target=seq["BAND_TARGET"],
        acquire_window=acquire_window + 1,
        acquire_min=seq["ACQUIRE_MIN_CYCLES"],
        acquire_windows=seq["ACQUIRE_WINDOWS"],
        resteps=seq["WINDOW_RESTEPS"],
        trim_settle=seq["TRIM_SETTLE_CYCLES"],
        trim_read=seq["TRIM_READ_CYCLES"],
        lock_comparisons=comparisons,
        release_calibration=release_calibration_cycles(seq, comparisons),
    )


@lru_cache(maxsize=1)
def built_waits():
    return read_waits()


def band_count(f_vco, waits=None):
    """Feedback edges counted over the band search's reference cycles."""
    waits = waits or built_waits()
    return int(np.floor(f_vco / N * waits.band_window / REF_CLOCK))


def band_search(frequency_at, waits=None):
    """Binary search from the top bit; a set bit raises the frequency.

    frequency_at(band) gives the VCO frequency of a band at vpreset.  A trial bit stays set
    while the count is at or below the target, so the search ends on the highest band whose
    frequency does not exceed 4.0 GHz, or on band 0.  Returns the band and the trials.
    """
    waits = waits or built_waits()
    band = 0
    trials = []
    for bit in (3, 2, 1, 0):
        trial = band | (1 << bit)
        count = band_count(frequency_at(trial), waits)
        trials.append((trial, count))
        if count <= waits.band_target:
            band = trial
    return band, trials


def acquisition(start_hz, icp, kvco, fref, filt, f_out=4.0e9, waits=None):
    """Time after closing the loop until two consecutive count windows are within one count.

    The loop closes with vtune at vpreset, start_hz away from the target.  A window is
    within one count while the feedback phase moves by less than one feedback period in it.
    The window comparators are strobed and read in the two cycles after the last window.
    """
    waits = waits or built_waits()
    per_window = int(round(waits.acquire_window / REF_CLOCK * fref))
    count = per_window * waits.acquire_windows
    errors = loop.comparisons(0.0, count, icp, kvco, N, fref, filt, f_out, start_volts=start_hz / kvco)
    good = 0
    for k in range(waits.acquire_windows):
        moved = errors[min((k + 1) * per_window, count - 1)] - errors[k * per_window]
        good = good + 1 if abs(moved) < 1 / fref else 0
        cycles = (k + 1) * waits.acquire_window
        if good >= 2 and cycles >= waits.acquire_min:
            return (cycles + 2) / REF_CLOCK
    raise ValueError(f"acquisition gives no two good counts in a row within {waits.acquire_windows} windows")


def cold_lock(frequency_at, lock_voltage, vdd, icp, kvco, fref, filt, vpreset, waits=None):
    """Power-up to locked, with the step times of each state.

    frequency_at(band) gives the frequency at vpreset; lock_voltage(band) the vtune that
    gives 4.0 GHz in a band, or None.
    """
    waits = waits or built_waits()
    cycle = 1 / REF_CLOCK
    steps = {"bias": waits.bias * cycle, "start": waits.wake_wait * cycle}
    band, _ = band_search(frequency_at, waits)
    steps["band_search"] = 4 * (waits.band_settle + waits.band_window) * cycle

    acquire = acquisition(frequency_at(band) - 4.0e9, icp, kvco, fref, filt, waits=waits)
    steps["acquisition"] = acquire
    low, high = (edge * vdd for edge in WINDOW)
    for restep in range(waits.resteps + 1):
        vlock = lock_voltage(band)
        if vlock is not None and low <= vlock <= high:
            break
        if restep == waits.resteps:
            raise ValueError(f"the window check fails after {waits.resteps} re-steps")
        band = band + 1 if vlock is None or vlock > high else band - 1
        steps["acquisition"] += acquisition(frequency_at(band) - 4.0e9, icp, kvco, fref, filt, waits=waits)
    steps["release_calibration"] = waits.release_calibration * cycle
    steps["duty_trim"] = (TRIM_STEPS + 1) * (waits.trim_settle + waits.trim_read) * cycle
    steps["fine_lock"] = waits.lock_comparisons / fref + FLAG_CYCLES * cycle
    return sum(steps.values()), band, steps


def wake_to_comparison(fref, waits=None):
    """Wake request to the first comparison after realign's release, at its longest.

    The sequencer counts WAKE_WAIT_CYCLES from S_WAKE_EN with en rising, then
    PUMP_SETTLE_CYCLES from S_WAKE_HOLD with hold falling, and raises wake.  The first
    comparison is one ref2x period after the release.  The count re-base of S_WAKE_RELEASE
    runs while the loop settles and adds nothing.
    """
    waits = waits or built_waits()
    cycles = WAKE_SYNC_CYCLES + waits.wake_wait + waits.pump_settle + OUTPUT_CYCLES
    return cycles / REF_CLOCK + (REALIGN_PERIODS + 1) / fref


def relock(error, droop, icp, kvco, fref, filt, waits=None, tolerance=10e-12, held=None):
    """Wake request to within tolerance of the settled phase, from one realignment error (s, late positive).

    droop is the fall of C1 over standby (V), and held that of C2 and C3, which the pump
    buffer holds at C1's voltage less its offset; by default the two are equal.
    """
    held = droop if held is None else held
    count = int(4e-6 * fref)
    errors = loop.comparisons(error, count, icp, kvco, N, fref, filt, start_volts=[-droop, -held, -held])
    return wake_to_comparison(fref, waits) + loop.settling_time(errors, fref, tolerance)
