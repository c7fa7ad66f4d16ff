"""Whole transistor loop from a preset band and vtune with a phase error, run until settled."""

import argparse
import resource
import sys

import numpy as np

import measure
import pllbench
import tune

TARGET_ERROR = 1.3e-9
SETTLE = 1.6e-6
STEP = 10e-12


def comparisons(data, vdd):
    """Phase errors of every comparison, and the same trimmed to whole rising-falling pairs."""
    reference = pllbench.rising(data, "v(xpll.ref2x)", vdd)
    feedback = pllbench.rising(data, "v(xpll.fb)", vdd)
    inside, nearest = measure.nearest_edges(reference, feedback)
    errors = inside - nearest
    from_rise = ((nearest - pllbench.REF_DELAY) % pllbench.REF_PERIOD) < pllbench.REF_PERIOD / 2
    start = int(np.argmax(from_rise))
    stop = errors.size if not from_rise[-1] else errors.size - 1
    return errors, errors[start:stop]


def supply_power(data, vdd, window):
    current = data.get("i(vdd)", data.get("vdd#branch"))
    if current is None:
        raise pllbench.BenchError("supply current was not saved")
    t = data["time"]
    start = t[-1] - window
    return -vdd * tune.mean_over(t, current, start)


def timing(env, workdir, band, vlock, step, behavioural=None):
    """Reference edges and the delay from divider release to the first feedback edge."""
    release = 12e-9
    text = pllbench.deck(env, "timing", 34e-9, step, band, vlock, release_div=release,
                         save=["v(xpll.ref2x)", "v(xpll.fb)"], behavioural=behavioural)
    data = pllbench.run(workdir / "timing", text)
    reference = pllbench.rising(data, "v(xpll.ref2x)", env["vdd"])
    feedback = pllbench.rising(data, "v(xpll.fb)", env["vdd"])
    if feedback.size == 0:
        raise pllbench.BenchError("no feedback edge after the divider release")
    return reference, feedback[0] - release


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--settle", type=float, default=SETTLE, help="run time after the first comparison, s")
    parser.add_argument("--step", type=float, default=STEP, help="largest time step, s")
    parser.add_argument("--behavioural", type=float, metavar="MHZ_PER_V",
                        help="behavioural oscillator and dividers of this gain in place of the transistors")
    args = parser.parse_args()

    env = pllbench.corner()
    vdd = env["vdd"]
    workdir = env["dir"]
    behavioural = None
    if args.behavioural:
        band, vlock, kvco = 0, vdd / 2, args.behavioural * 1e6
        behavioural = {"f0": pllbench.VCO_TARGET, "kvco": kvco, "v0": vlock}
    else:
        band, vlock, kvco = pllbench.find_lock(env, workdir, args.step)
    reference, delay = timing(env, workdir, band, vlock, args.step, behavioural)

    # the pfd leaves reset after the last ref2x edge of the timing run, and the dividers
    # so that the first fb edge lands late on the next one
    edge = reference[-1]
    release_pfd = edge + 2e-9
    release_div = reference[-2] + pllbench.REF_PERIOD + TARGET_ERROR - delay
    stop = edge + args.settle
    text = pllbench.deck(env, "loop", stop, args.step, band, vlock, release_div=release_div, release_pfd=release_pfd,
                         save=["v(xpll.ref2x)", "v(xpll.fb)", "v(xpll.vtune)", "i(vdd)"], behavioural=behavioural)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    data = pllbench.run(workdir / "loop", text)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before

    print(f"band = {band}")
    print(f"lock_vtune_v = {vlock:.4f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"cpu_loop_s = {cpu:.0f}")
    print(f"power_mw = {supply_power(data, vdd, min(400e-9, stop - release_pfd)) * 1e3:.3f}")
    errors, paired = comparisons(data, vdd)
    print(f"start_error_ps = {errors[0] * 1e12:.1f}")
    print(f"final_error_ps = {measure.final_error(paired) * 1e12:.2f}")
    print(f"drift_ps = {measure.drift(paired) * 1e12:.2f}")
    print(f"comparisons = {errors.size}")


if __name__ == "__main__":
    try:
        main()
    except (pllbench.BenchError, measure.MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
