"""Whole transistor loop from a preset band, vtune and trimmed duty code with a phase error, run until settled."""

import argparse
import resource
import sys
from concurrent.futures import ThreadPoolExecutor

import pllbench as bench

SETTLE = 1.35e-6


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--settle", type=float, default=SETTLE, help="run time after the first comparison, s")
    parser.add_argument("--step", type=float, default=bench.LOOP_STEP, help="largest time step, s")
    parser.add_argument("--behavioural", type=float, metavar="MHZ_PER_V",
                        help="behavioural oscillator and dividers of this gain in place of the transistors")
    args = parser.parse_args()

    env = bench.corner()

    # lock point and trimmed duty code side by side, one ngspice run each at a time
    bench.WORKERS = 1
    with ThreadPoolExecutor(max_workers=2) as pool:
        trimming = pool.submit(bench.trim_code, env, env["dir"], 0.5)
        locking = None if args.behavioural else pool.submit(bench.find_lock, env, env["dir"], args.step)
        duty, readings = trimming.result()
        lock = locking.result() if locking else None

    before = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    result = bench.loop_run(env, env["dir"], args.settle, start_error=bench.LOOP_START_ERROR, step=args.step, duty=duty,
                            behavioural=args.behavioural * 1e6 if args.behavioural else None, lock=lock)
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime - before
    errors, paired = result["errors"], result["paired"]

    print(f"duty_code = {duty}")
    print(f"duty_residual_ps = {abs(readings[duty]) * 1e12:.1f}")
    print(f"band = {result['band']}")
    print(f"lock_vtune_v = {result['vlock']:.4f}")
    print(f"kvco_mhz_per_v = {result['kvco'] / 1e6:.2f}")
    print(f"cpu_loop_s = {cpu:.0f}")
    print(f"power_mw = {result['power'] * 1e3:.3f}")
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
