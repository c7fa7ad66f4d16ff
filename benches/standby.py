"""Supply current of the pll subcircuit in standby, with the reference running."""

import sys

import pllbench as bench


BAND = 8
# the reference path and the bias settle within a few reference periods, and the mean is taken
# over whole periods so that each edge counts once
SETTLE_PERIODS = 8
MEAN_PERIODS = 8
STOP = bench.REF_DELAY + (SETTLE_PERIODS + MEAN_PERIODS) * bench.REF_PERIOD
SAVE = ["i(vdd)", "v(xpll.ref2x)", "v(xpll.vtune)", "v(xpll.ibias_cp)", "v(xpll.outp)"]


def supply_current(data, vdd, periods=MEAN_PERIODS):
    """Mean supply current (A) over the last whole reference periods of a run."""
    if "time" not in data:
        raise bench.MeasureError("the run has no time vector")
    t = data["time"]
    window = periods * bench.REF_PERIOD
    if t[-1] - t[0] < window:
        raise bench.MeasureError(f"the run spans {t[-1] - t[0]:.3g} s, less than the {window:.3g} s mean")
    return bench.supply_power(data, vdd, window) / vdd


def main():
    env = bench.corner()
    vdd = env["vdd"]
    workdir = env["dir"]

    # the pump held, the bias on, the oscillator and dividers off and the dividers and PFD in reset
    text = bench.deck(env, "standby", STOP, bench.LOOP_STEP, BAND, vdd / 2, enable=False, hold=True, save=SAVE)
    current = supply_current(bench.run(workdir / "standby", text), vdd)
    print(f"standby_ma = {current * 1e3:.4f}")
    print(f"standby_mw = {current * vdd * 1e3:.4f}")
    print(f"cpu_s = {bench.children_cpu():.0f}")


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, bench.MeasureError) as error:
        print(f"standby bench failed: {error}", file=sys.stderr)
        sys.exit(1)
