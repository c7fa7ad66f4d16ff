"""Whole transistor loop from a preset band and vtune with a phase error, run until settled."""

import argparse
import resource
import sys

import pllbench as bench

TARGET_ERROR = 1.3e-9
SETTLE = 1.6e-6


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--settle", type=float, default=SETTLE, help="run time after the first comparison, s")
    parser.add_argument("--step", type=float, default=bench.LOOP_STEP, help="largest time step, s")
    parser.add_argument("--behavioural", type=float, metavar="MHZ_PER_V",
                        help="behavioural oscillator and dividers of this gain in place of the transistors")
    args = parser.parse_args()

    env = bench.corner()
    vdd = env["vdd"]
    workdir = env["dir"]
    behavioural = None
    if args.behavioural:
        band, vlock, kvco = 0, vdd / 2, args.behavioural * 1e6
        behavioural = {"f0": bench.VCO_TARGET, "kvco": kvco, "v0": vlock}
    else:
        band, vlock, kvco = bench.find_lock(env, workdir, args.step)
    reference, delay = bench.timing(env, workdir, band, vlock, args.step, behavioural)

    # the pfd leaves reset after the last ref2x edge of the timing run, and the dividers
    # so that the first fb edge lands late on the next one
    edge = reference[-1]
    release_pfd = edge + 2e-9
    release_div = reference[-2] + bench.REF_PERIOD + TARGET_ERROR - delay
    stop = edge + args.settle
    text = bench.deck(env, "loop", stop, args.step, band, vlock, release_div=release_div, release_pfd=release_pfd,
                         save=["v(xpll.ref2x)", "v(xpll.fb)", "v(xpll.vtune)", "i(vdd)"], behavioural=behavioural)
    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    data = bench.run(workdir / "loop", text)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before

    print(f"band = {band}")
    print(f"lock_vtune_v = {vlock:.4f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"cpu_loop_s = {cpu:.0f}")
    print(f"power_mw = {bench.supply_power(data, vdd, min(400e-9, stop - release_pfd)) * 1e3:.3f}")
    errors, paired = bench.comparisons(data, vdd)
    print(f"start_error_ps = {errors[0] * 1e12:.1f}")
    print(f"final_error_ps = {bench.final_error(paired) * 1e12:.2f}")
    print(f"drift_ps = {bench.drift(paired) * 1e12:.2f}")
    print(f"comparisons = {errors.size}")


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, bench.MeasureError) as error:
        print(f"loop bench failed: {error}", file=sys.stderr)
        sys.exit(1)
