"""Duty trim of the reference path alone: the code the SAR finds at 40, 50 and 60 % duty, and its sign."""

import sys
from concurrent.futures import ThreadPoolExecutor

import pllbench as bench

DUTIES = (0.4, 0.5, 0.6)


def main():
    env = bench.corner()

    def search(duty):
        return bench.trim_code(env, env["dir"], duty)

    with ThreadPoolExecutor(max_workers=bench.WORKERS) as pool:
        found = dict(zip(DUTIES, pool.map(search, DUTIES)))

    # the logic's first reading and one step from it must shrink the difference
    shrinks = []
    for duty, (code, readings) in found.items():
        first = readings[0]
        one_step = readings[(bench.trim_sign(first) << 7) | (1 << 6)]
        label = f"{round(duty * 100)}"
        print(f"trim_code_{label} = {code}")
        print(f"untrimmed_ps_{label} = {first * 1e12:.1f}")
        print(f"residual_ps_{label} = {readings[code] * 1e12:.2f}")
        if duty != 0.5:
            shrinks.append(abs(one_step) < abs(first))
            print(f"msb_step_ps_{label} = {(one_step - first) * 1e12:.1f}")

    print(f"residual_max_ps = {max(abs(readings[code]) for code, readings in found.values()) * 1e12:.2f}")
    print(f"trim_sign_right = {int(all(shrinks))}")


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, bench.MeasureError) as error:
        print(f"trim bench failed: {error}", file=sys.stderr)
        sys.exit(1)
