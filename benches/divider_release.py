"""Divider chain from an ideal 4 GHz tank: release to the first fb edge at each release state code."""

import sys

import numpy as np

import pllbench as bench

F_VCO = 4.0e9
CYCLE = 1 / F_VCO
FB_PERIOD = 32 * CYCLE
RELEASE = 1.5e-9
# code 0 at ss takes about 8.8 ns to its first fb edge
FIRST_WITHIN = 9.6e-9
AFTER_SECOND = 0.4e-9
STEP = 2e-12
AMPLITUDE = 0.175
CODES = range(8)
TIED_CODE = 1
# source phase of the code runs, in degrees at the release, and the phases of the sweep at the tied code
CODE_PHASE = 0
SWEEP_PHASES = (0, 90, 180, 270)
PERIOD_TOLERANCE = 5e-12


def chain_deck(env, code, phase, stop=RELEASE + FIRST_WITHIN + FB_PERIOD + AFTER_SECOND):
    """div2_cml, cml2cmos and div16_tspc with the loads of the pll, released once at the code."""
    vdd = env["vdd"]
    # sine phase at t = 0 that puts the given phase at the release
    start = (phase - 360 * F_VCO * RELEASE) % 360
    lines = [f"divider release, code {code}, phase {phase}", f".include {env['header']}", f".include {env['netlist']}",
             "vdd vdd 0 {vdd}", f"ven en 0 {vdd}"]
    for name, level in bench.bits("rel", code, 3).items():
        lines.append(f"v{name} {name} 0 {level * vdd}")
    lines += [
        # release from realign, 50 ps edge through 200 ohm
        f"vrstb rstb_src 0 pwl(0 0 {RELEASE:.6g} 0 {RELEASE + 50e-12:.6g} {vdd})",
        "rrstb rstb_src rstb 200",
        # tank outputs, common mode at vdd
        f"vsp sp 0 sin({vdd} {AMPLITUDE} {F_VCO:.6g} 0 0 {start:.4f})",
        f"vsn sn 0 sin({vdd} {-AMPLITUDE} {F_VCO:.6g} 0 0 {start:.4f})",
        "rsp sp inp 100",
        "rsn sn inn 100",
        "ib0 vdd ib0 50u",
        "ib1 vdd ib1 50u",
        "xdiv2 inp inn en rstb rel0 ib0 q2p q2n vdd 0 div2_cml",
        "xc2c q2p q2n en ib1 clk2g vdd 0 cml2cmos",
        "xdiv16 clk2g rstb rel1 rel2 fb vdd 0 div16_tspc",
        # wire, and the pfd and sampler inputs on fb
        "cw_q2p q2p 0 10f",
        "cw_q2n q2n 0 10f",
        "cw_clk2g clk2g 0 10f",
        "cw_fb fb 0 20f",
        ".control",
        "set filetype=binary",
        "save v(rstb) v(fb) v(inp) v(inn)",
        f"tran {STEP / 2:.3g} {stop:.6g} 0 {STEP:.3g}",
        "write run.raw v(rstb) v(fb) v(inp) v(inn)",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def first_feedback(t, rstb, fb, vdd, period=FB_PERIOD, tolerance=PERIOD_TOLERANCE):
    """Release, first rising fb edge after it, the next fb period and its duty.

    fb must stay low up to the release, and the first edge must be followed by exactly one fall
    and one rise one fb period later, to within tolerance.
    """
    release = bench.crossings(t, rstb, vdd / 2, "rise")
    if release.size != 1:
        raise bench.MeasureError(f"rstb rises {release.size} times, not once")
    rises = bench.crossings(t, fb, vdd / 2, "rise")
    falls = bench.crossings(t, fb, vdd / 2, "fall")
    if np.asarray(fb)[0] > vdd / 2 or np.any(rises <= release[0]) or np.any(falls <= release[0]):
        raise bench.MeasureError("fb is not held low up to the release")
    if rises.size < 2:
        raise bench.MeasureError(f"{rises.size} fb edges after the release, two are needed")
    first, second = rises[:2]
    between = falls[(falls > first) & (falls < second)]
    if between.size != 1:
        raise bench.MeasureError(f"{between.size} fb falls between the first two edges, one is needed")
    if abs(second - first - period) > tolerance:
        raise bench.MeasureError(f"the first fb period is {(second - first) * 1e9:.4f} ns, not {period * 1e9:.4f} ns")
    return {"release": float(release[0]), "delay": float(first - release[0]),
            "period": float(second - first), "duty": float((between[0] - first) / (second - first))}


def code_steps(delays):
    """Moves of the first fb edge from each code to the next, positive when the larger code is earlier."""
    delays = np.asarray(delays, dtype=float)
    if delays.ndim != 1 or delays.size < 2 or not np.all(np.isfinite(delays)):
        raise bench.MeasureError("steps need two finite delays or more")
    return delays[:-1] - delays[1:]


def step_error(steps, cycle=CYCLE):
    """Largest difference of a step from one VCO cycle, as a magnitude."""
    steps = np.asarray(steps, dtype=float)
    if steps.size == 0 or not np.all(np.isfinite(steps)):
        raise bench.MeasureError("no finite steps")
    return float(np.max(np.abs(steps - cycle)))


def measure(data, vdd):
    for name in ("time", "v(rstb)", "v(fb)"):
        if name not in data:
            raise bench.MeasureError(f"the record lacks {name}")
    return first_feedback(data["time"], data["v(rstb)"], data["v(fb)"], vdd)


def main():
    env = bench.corner()
    vdd = env["vdd"]
    workdir = env["dir"]
    runs = [(code, CODE_PHASE) for code in CODES]
    runs += [(TIED_CODE, phase) for phase in SWEEP_PHASES if phase != CODE_PHASE]
    jobs = [(workdir / f"code{code}_phase{phase}", chain_deck(env, code, phase)) for code, phase in runs]
    results = {run: measure(data, vdd) for run, data in zip(runs, bench.run_all(jobs))}

    delays = np.array([results[(code, CODE_PHASE)]["delay"] for code in CODES])
    steps = code_steps(delays)
    sweep = np.array([results[(TIED_CODE, phase)]["delay"] for phase in SWEEP_PHASES])
    periods = np.array([result["period"] for result in results.values()])
    duties = np.array([result["duty"] for result in results.values()])

    for code, delay in zip(CODES, delays):
        print(f"code{code}_to_fb_ns = {delay * 1e9:.4f}")
    for phase, delay in zip(SWEEP_PHASES, sweep):
        print(f"phase{phase}_to_fb_ns = {delay * 1e9:.4f}")
    print(f"step_min_ps = {steps.min() * 1e12:.1f}")
    print(f"step_max_ps = {steps.max() * 1e12:.1f}")
    print(f"step_error_ps = {step_error(steps) * 1e12:.1f}")
    print(f"monotone = {int(np.all(steps > 0))}")
    print(f"phase_spread_ps = {np.ptp(sweep) * 1e12:.1f}")
    print(f"period_error_ps = {np.max(np.abs(periods - FB_PERIOD)) * 1e12:.2f}")
    print(f"duty_min_pct = {duties.min() * 100:.2f}")
    print(f"duty_max_pct = {duties.max() * 100:.2f}")
    print(f"cpu_s = {bench.children_cpu():.0f}")


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, bench.MeasureError) as error:
        print(f"divider_release bench failed: {error}", file=sys.stderr)
        sys.exit(1)
