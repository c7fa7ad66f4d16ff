"""Sign of the pump through the pll subcircuit: a reference edge with fb held low, and an fb edge with no reference."""

import sys

import pllbench as bench


BAND = 8
RELEASE = 0.2e-9
WINDOW = 3e-9
# the trim delay line of the reference path puts the ref2x edge 4.6 to 7.3 ns after the source's,
# and the first fb edge comes 8.9 ns after the divider release at tt and about 9.4 ns at ss, since
# div2_retime passes the release on a cycle of the tank later
REF_EDGE = 0.1e-9
LEAD_STOP = 11e-9
LAG_STOP = 13.5e-9
FLOOR = 10e-3


def main():
    env = bench.corner()
    vdd = env["vdd"]
    workdir = env["dir"]
    save = ["v(xpll.ref2x)", "v(xpll.fb)", "v(xpll.vc)", "v(xpll.vtune)"]

    # lead: dividers held in reset; lag: the reference source's first edge comes after the stop
    lead = bench.deck(env, "lead", LEAD_STOP, bench.LOOP_STEP, BAND, vdd / 2, release_pfd=RELEASE, save=save,
                      ref_delay=REF_EDGE)
    lag = bench.deck(env, "lag", LAG_STOP, bench.LOOP_STEP, BAND, vdd / 2, release_div=RELEASE, release_pfd=RELEASE,
                     save=save, ref_delay=LAG_STOP + 1e-9)
    lead_data, lag_data = bench.run_all([(workdir / "lead", lead), (workdir / "lag", lag)])

    lead_edge, lead_moves = bench.pump_moves(lead_data, vdd, RELEASE, "v(xpll.ref2x)", "v(xpll.fb)", WINDOW)
    lag_edge, lag_moves = bench.pump_moves(lag_data, vdd, RELEASE, "v(xpll.fb)", "v(xpll.ref2x)", WINDOW)
    print(f"lead_edge_ns = {lead_edge * 1e9:.3f}")
    print(f"lag_edge_ns = {lag_edge * 1e9:.3f}")
    print(f"lead_vc_mv = {lead_moves[0] * 1e3:.2f}")
    print(f"lead_vtune_mv = {lead_moves[1] * 1e3:.2f}")
    print(f"lag_vc_mv = {lag_moves[0] * 1e3:.2f}")
    print(f"lag_vtune_mv = {lag_moves[1] * 1e3:.2f}")
    print(f"right_sign = {bench.pump_sign(lead_moves, lag_moves, FLOOR)}")

    print(f"cpu_s = {bench.children_cpu():.0f}")

if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, bench.MeasureError) as error:
        print(f"pump_sign bench failed: {error}", file=sys.stderr)
        sys.exit(1)
