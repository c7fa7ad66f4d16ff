"""Reference spurs of the trimmed reference path, doubler, PFD, pump and filter in steady lock."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import pllbench as bench

SETTLE = 128e-9
PERIODS = 4
OFFSETS = {"62m5": 62.5e6, "125m": 125e6}


def tone(t, v, frequency, periods):
    """Amplitude of v at frequency over its last whole periods.

    The straight line through both ends is removed first; over whole periods it is the drift alone.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 16:
        raise bench.MeasureError("tone needs equal time and value arrays of 16 points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise bench.MeasureError("record holds NaN or infinity")
    if np.any(np.diff(t) <= 0):
        raise bench.MeasureError("time does not rise")
    if not frequency > 0 or periods < 1:
        raise bench.MeasureError("tone needs a positive frequency and one period or more")
    span = periods / frequency
    start = t[-1] - span
    if start < t[0] - 1e-15:
        raise bench.MeasureError(f"record of {t[-1] - t[0]:.4g} s is shorter than {periods} periods")
    count = 512 * periods
    grid = start + span * np.arange(count + 1) / count
    samples = np.interp(grid, t, v)
    slope = (samples[-1] - samples[0]) / span
    rest = (samples - slope * (grid - start))[:-1]
    phase = 2 * np.pi * frequency * (grid[:-1] - start)
    return float(2 / count * np.hypot(np.sum(rest * np.cos(phase)), np.sum(rest * np.sin(phase))))


def whole_periods(t, period, count):
    """Check that the record holds count whole periods of the reference; returns the start time."""
    t = np.asarray(t, dtype=float)
    if t.size < 2 or not np.all(np.isfinite(t)):
        raise bench.MeasureError("no record")
    start = t[-1] - count * period
    if start < t[0]:
        raise bench.MeasureError(f"record holds fewer than {count} periods of {period:.4g} s")
    return start


def index_dbc(beta):
    """Level of each first sideband of narrowband phase modulation of peak index beta (rad)."""
    if not (np.isfinite(beta) and beta > 0):
        raise bench.MeasureError("modulation index must be finite and positive")
    if beta > 0.2:
        raise bench.MeasureError(f"modulation index {beta:.3g} is outside the narrowband range")
    return 20 * np.log10(beta / 2)


def sideband_dbc(kvco, amplitude, offset):
    """Narrowband FM sideband of a vtune tone: 20 log10(Kvco A / (2 f))."""
    if not (kvco > 0 and offset > 0):
        raise bench.MeasureError("sideband needs a positive gain and offset")
    if not (np.isfinite(amplitude) and amplitude >= 0):
        raise bench.MeasureError("tone amplitude must be finite and not negative")
    return index_dbc(kvco * max(amplitude, 1e-15) / offset)


def ripple_spurs(t, vtune, kvco, reference_period=bench.REF_PERIOD, periods=PERIODS):
    """Spurs in dBc at 62.5 and 125 MHz from vtune over the last whole reference periods."""
    t = np.asarray(t, dtype=float)
    vtune = np.asarray(vtune, dtype=float)
    if t.shape != vtune.shape or not (np.all(np.isfinite(t)) and np.all(np.isfinite(vtune))):
        raise bench.MeasureError("vtune record is garbled")
    start = whole_periods(t, reference_period, periods)
    keep = t >= start - 1e-10
    spurs = {}
    for name, offset in OFFSETS.items():
        if abs(offset * reference_period - round(offset * reference_period)) > 1e-6:
            raise bench.MeasureError(f"{name} is not a harmonic of the reference period")
        amplitude = tone(t[keep], vtune[keep], offset, int(round(periods * offset * reference_period)))
        spurs[name] = (amplitude, sideband_dbc(kvco, amplitude, offset))
    return spurs


def reference_duty():
    try:
        duty = float(os.environ["SIGNOFF_REF_DUTY"])
    except KeyError as missing:
        raise bench.BenchError("SIGNOFF_REF_DUTY is not set; run through signoff with ref_duty") from missing
    if not 0.3 <= duty <= 0.7:
        raise bench.BenchError(f"reference duty {duty} is outside 0.3 to 0.7")
    return duty


def with_duty(text, vdd, duty):
    """The loop deck with its reference at this duty cycle, 100 ps edges through the same 50 ohm."""
    old = f"vref refsrc 0 pulse(0 {vdd} {bench.REF_DELAY} 100p 100p {bench.REF_PERIOD / 2 - 100e-12} {bench.REF_PERIOD})"
    if old not in text:
        raise bench.BenchError("the loop deck's reference source has changed")
    high = duty * bench.REF_PERIOD - 100e-12
    return text.replace(old, f"vref refsrc 0 pulse(0 {vdd} {bench.REF_DELAY} 100p 100p {high:.6g} {bench.REF_PERIOD})")


def trim_step(readings):
    """Trim step of one edge for one magnitude LSB, from the SAR's readings of one sign.

    One LSB moves the rising edges one way and the falling edges the other, so the rising-falling
    difference moves by twice the step.
    """
    codes = sorted(readings)
    sign = max(codes) & 0x80
    points = [(code & 0x7f, readings[code]) for code in codes if code & 0x80 == sign and code & 0x7f]
    if len(points) < 2:
        raise bench.MeasureError("too few readings of one sign for a trim step")
    magnitude, difference = np.array(points, dtype=float).T
    if np.ptp(magnitude) == 0 or not np.all(np.isfinite(difference)):
        raise bench.MeasureError("trim readings do not span two magnitudes")
    return abs(float(np.polyfit(magnitude, difference, 1)[0])) / 2


def main():
    env = bench.corner()
    vdd = env["vdd"]
    duty = reference_duty()
    workdir = env["dir"] / f"duty_{duty:.2f}"
    step = bench.LOOP_STEP

    # oscillator fit and duty code side by side, one ngspice run each at a time
    bench.WORKERS = 1
    with ThreadPoolExecutor(max_workers=2) as pool:
        locking = pool.submit(bench.find_lock, env, workdir, step)
        trimming = pool.submit(bench.trim_code, env, workdir, duty)
        band, vlock, kvco = locking.result()
        code, readings = trimming.result()

    # one trim step from zero with the first reading's sign, for the polarity check
    one_step = bench.one_step_code(readings)
    if one_step not in readings:
        readings[one_step] = bench.duty_reading(env, workdir, duty, one_step)
    model = {"f0": bench.VCO_TARGET, "kvco": kvco, "v0": vlock}

    # feedback delay from the divider release, on the behavioural oscillator at this duty
    release = 12e-9
    text = bench.deck(env, "timing", 34e-9, step, band, vlock, release_div=release, duty=code,
                      save=["v(xpll.ref2x)", "v(xpll.fb)"], behavioural=model)
    data = bench.run(workdir / "timing", with_duty(text, vdd, duty))
    reference = bench.rising(data, "v(xpll.ref2x)", vdd)
    feedback = bench.rising(data, "v(xpll.fb)", vdd)
    if feedback.size == 0 or reference.size < 3:
        raise bench.BenchError("no feedback edge after the divider release")
    delay = feedback[0] - release

    # lock from the preset vtune, first fb edge on the ref2x edge after the pfd release
    edge = reference[-1]
    release_pfd = edge + 2e-9
    release_div = reference[-2] + bench.REF_PERIOD - delay
    stop = edge + SETTLE
    text = bench.deck(env, "spur", stop, step, band, vlock, release_div=release_div, release_pfd=release_pfd,
                      duty=code, save=["v(xpll.ref2x)", "v(xpll.fb)", "v(xpll.vtune)"], behavioural=model)
    data = bench.run(workdir / "spur", with_duty(text, vdd, duty))
    errors, paired = bench.comparisons(data, vdd)
    spurs = ripple_spurs(data["time"], data["v(xpll.vtune)"], kvco)

    step_ps = trim_step(readings) * 1e12
    print(f"ref_duty = {duty:.3f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"lock_vtune_v = {vlock:.4f}")
    print(f"trim_code = {code}")
    print(f"trim_residual_ps = {abs(readings[code]) * 1e12:.2f}")
    print(f"untrimmed_ps = {abs(readings[0]) * 1e12:.1f}")
    print(f"trim_step_ps = {step_ps:.2f}")
    print(f"trim_sign_right = {bench.first_step_shrinks(readings)}")
    print(f"trim_range_ps = {step_ps * 127:.0f}")
    print(f"last_errors_ps = {abs(errors[-1]) * 1e12:.1f}")
    print(f"pair_mean_ps = {abs(bench.pair_means(paired)[-1]) * 1e12:.1f}")
    for name, (amplitude, level) in spurs.items():
        print(f"ripple_{name}_uv = {amplitude * 1e6:.2f}")
        print(f"spur_{name}_dbc = {level:.2f}")

    print(f"cpu_s = {bench.children_cpu():.0f}")

if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, bench.MeasureError) as error:
        print(f"spur bench failed: {error}", file=sys.stderr)
        sys.exit(1)
