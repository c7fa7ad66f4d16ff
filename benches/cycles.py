"""Ten comparison cycles of ref2x on transistors from lock, with a planted early and a planted late feedback edge."""

import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

import pllbench as bench


OFFSET = 300e-12
CYCLES = 10
# reference edges before this time; the last two set the releases
EDGES_STOP = 34e-9
# the first fb edge comes 8.2 ns (tt) and 8.7 ns (ss) after the divider release at 12 ns
FEEDBACK_STOP = 22e-9


def tuning_move(data, release):
    """vtune at the end of the run less vtune at the pfd release."""
    t = data["time"]
    vtune = data["v(xpll.vtune)"]
    return float(vtune[-1] - np.interp(release, t, vtune))


def main():
    env = bench.corner()
    vdd = env["vdd"]
    workdir = env["dir"]
    band, vlock, kvco = bench.find_lock(env, workdir, bench.LOOP_STEP)
    # the whole loop only up to the first fb edge, the reference path alone up to the releases
    with ThreadPoolExecutor(max_workers=bench.WORKERS) as pool:
        timed = pool.submit(bench.timing, env, workdir, band, vlock, bench.LOOP_STEP, stop=FEEDBACK_STOP)
        edges = pool.submit(bench.reference_edges, env, workdir, EDGES_STOP, bench.LOOP_STEP)
        _, delay = timed.result()
        reference = edges.result()
    if reference.size < 2:
        raise bench.BenchError("too few ref2x edges before the releases")

    # first comparison on the ref2x edge after the pfd release, then ten comparison cycles
    edge = reference[-1]
    release_pfd = edge + 2e-9
    stop = edge + (CYCLES + 1.5) * bench.REF_PERIOD / 2
    save = ["v(xpll.ref2x)", "v(xpll.fb)", "v(xpll.vtune)", "v(xpll.outp)", "v(xpll.outn)"]
    jobs = []
    for name, offset in (("early", -OFFSET), ("late", OFFSET)):
        release_div = reference[-2] + bench.REF_PERIOD + offset - delay
        jobs.append((workdir / name, bench.deck(env, name, stop, bench.LOOP_STEP, band, vlock, release_div=release_div,
                                                   release_pfd=release_pfd, save=save)))
    early, late = bench.run_all(jobs)

    ratios = []
    moves = []
    firsts = []
    for data in (early, late):
        t = data["time"]
        vco = bench.crossings(t, data["v(xpll.outp)"] - data["v(xpll.outn)"], 0.0, "rise")
        feedback = bench.rising(data, "v(xpll.fb)", vdd)
        firsts.append(bench.phase_errors(bench.rising(data, "v(xpll.ref2x)", vdd), feedback)[0])
        ratios.append(bench.divide_ratio(vco, feedback[feedback > release_pfd]))
        moves.append(tuning_move(data, release_pfd))
    first_early, first_late = firsts

    print(f"band = {band}")
    print(f"lock_vtune_v = {vlock:.4f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"early_error_ps = {first_early * 1e12:.1f}")
    print(f"late_error_ps = {first_late * 1e12:.1f}")
    print(f"early_move_mv = {moves[0] * 1e3:.3f}")
    print(f"late_move_mv = {moves[1] * 1e3:.3f}")
    print(f"divide_ratio = {bench.farthest(ratios, 32):.4f}")
    print(f"right_sign = {bench.right_sign(first_early, first_late, *moves)}")

    print(f"cpu_s = {bench.children_cpu():.0f}")

if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, bench.MeasureError) as error:
        print(f"cycles bench failed: {error}", file=sys.stderr)
        sys.exit(1)
