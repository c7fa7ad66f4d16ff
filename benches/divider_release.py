"""Divider chain from an ideal 4 GHz tank: release to the first fb edge at each release state code."""

import argparse
import sys
from pathlib import Path

import numpy as np

import pllbench as bench

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import realign  # noqa: E402

F_VCO = 4.0e9
CYCLE = 1 / F_VCO
FB_PERIOD = 32 * CYCLE
RELEASE = 1.5e-9
# code 0 takes about 8.8 ns to its first fb edge at ss and about 10.0 ns at ss, 1.14 V and -40 C
FIRST_WITHIN = 10.8e-9
AFTER_SECOND = 0.4e-9
STEP = 4e-12
AMPLITUDE = 0.175
CODES = range(8)
TIED_CODE = 1
# source phase at the release in degrees, for the code runs and for the sweep at the tied code
CODE_PHASE = 0
SWEEP_PHASES = tuple(range(0, 360, 45))
PERIOD_TOLERANCE = 5e-12


# ref2x for realign starts high, and wake rises before its first fall. The synchroniser passes wake
# on the first two falling edges and the latch sets on the rising edge after, so only that edge and
# the next 8 ns later are timed, and the edges before it come 1 ns apart to shorten the run.
REF2X_PERIOD = 8e-9
REF2X_EDGES = (0.53e-9, 1.53e-9, 2.53e-9, 3.53e-9, 7.53e-9, 11.53e-9)
# with 50 ps edges at a 4 ps step ngspice stopped with a time step too small on the release edge
REF2X_EDGE = 60e-12
WAKE_RISE = 0.1e-9
REALIGN_EDGE = REF2X_EDGES[3]
AIM_STEP = 10e-12
TANK_PHASES = (0, 90, 180, 270)


def divider_deck(env, title, code, phase, release, release_lines, stop, save, amplitude=AMPLITUDE, step=STEP):
    """div2_cml, cml2cmos and div16_tspc with the loads of the pll, held on rstb by release_lines,
    and the tank at the given phase at time release."""
    vdd = env["vdd"]
    # sine phase at t = 0 that puts the given phase at the release
    start = (phase - 360 * F_VCO * release) % 360
    lines = [title, f".include {env['header']}", f".include {env['netlist']}", "vdd vdd 0 {vdd}", f"ven en 0 {vdd}"]
    for name, level in bench.bits("rel", code, 3).items():
        lines.append(f"v{name} {name} 0 {level * vdd}")
    lines += release_lines
    lines += [
        # tank outputs, common mode at vdd
        f"vsp sp 0 sin({vdd} {amplitude} {F_VCO:.6g} 0 0 {start:.4f})",
        f"vsn sn 0 sin({vdd} {-amplitude} {F_VCO:.6g} 0 0 {start:.4f})",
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
        "set num_threads=1",
        "set filetype=binary",
        f"save {' '.join(save)}",
        f"tran {step / 2:.3g} {stop:.6g} 0 {step:.3g}",
        f"write run.raw {' '.join(save)}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def chain_deck(env, code, phase, stop=RELEASE + FIRST_WITHIN + FB_PERIOD + AFTER_SECOND):
    """The dividers released once at the code by a step on rstb."""
    vdd = env["vdd"]
    release_lines = [
        # release from realign, 50 ps edge through 200 ohm
        f"vrstb rstb_src 0 pwl(0 0 {RELEASE:.6g} 0 {RELEASE + 50e-12:.6g} {vdd})",
        "rrstb rstb_src rstb 200",
    ]
    return divider_deck(env, f"divider release, code {code}, phase {phase}", code, phase, RELEASE, release_lines,
                        stop, ["v(rstb)", "v(fb)", "v(inp)", "v(inn)"])


def realign_deck(env, code, phase, release, aim=False):
    """The dividers released by realign from a ref2x source and a wake step.

    release is the time of the release that the phase is set for.  The aim run has the tank
    at rest and stops just after the release, to find that time cheaply.
    """
    vdd = env["vdd"]
    level = 1
    points = [f"0 {vdd}"]
    for edge in REF2X_EDGES:
        points.append(f"{edge:.6g} {level * vdd}")
        level = 1 - level
        points.append(f"{edge + REF2X_EDGE:.6g} {level * vdd}")
    release_lines = [
        # ref2x as the doubler drives it and wake from the logic, through 200 ohm
        f"vref2x ref2x_src 0 pwl({' '.join(points)})",
        "rref2x ref2x_src ref2x 200",
        f"vwake wake_src 0 pwl(0 0 {WAKE_RISE:.6g} 0 {WAKE_RISE + 50e-12:.6g} {vdd})",
        "rwake wake_src wake 200",
        "xrealign ref2x wake rstb rstb_pfd vdd 0 realign",
        # reset inputs of the pfd
        "cpfd_rstb rstb_pfd 0 4f",
        # the synchroniser starts cleared, as after a standby, since its flops have no reset
        ".ic v(xrealign.sync1)=0 v(xrealign.sync2)=0",
    ]
    save = ["v(ref2x)", "v(rstb)", "v(fb)"]
    if aim:
        return divider_deck(env, f"realign aim, code {code}", code, phase, release, release_lines,
                            REALIGN_EDGE + 1e-9, save, amplitude=0, step=AIM_STEP)
    return divider_deck(env, f"realign release, code {code}, phase {phase}", code, phase, release, release_lines,
                        REALIGN_EDGE + FIRST_WITHIN, save)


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


def release_time(data, vdd):
    """The one rise of rstb."""
    for name in ("time", "v(rstb)"):
        if name not in data:
            raise bench.MeasureError(f"the record lacks {name}")
    release = bench.crossings(data["time"], data["v(rstb)"], vdd / 2, "rise")
    if release.size != 1:
        raise bench.MeasureError(f"rstb rises {release.size} times, not once")
    return float(release[0])


def release_error(data, vdd):
    """Release by realign and the first fb edge's error against its nearest rising ref2x edge,
    positive when fb is late, as the wake bench reads it."""
    for name in ("time", "v(ref2x)", "v(fb)"):
        if name not in data:
            raise bench.MeasureError(f"the record lacks {name}")
    t = data["time"]
    release = release_time(data, vdd)
    reference = bench.crossings(t, data["v(ref2x)"], vdd / 2, "rise")
    rises = bench.crossings(t, data["v(fb)"], vdd / 2, "rise")
    if np.asarray(data["v(fb)"])[0] > vdd / 2 or np.any(rises <= release):
        raise bench.MeasureError("fb is not held low up to the release")
    if rises.size == 0:
        raise bench.MeasureError("no fb edge after the release")
    return {"release": release, "error": float(bench.phase_errors(reference, rises[:1])[0])}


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


class ReleaseRuns:
    """First fb errors of realign and the dividers at each tank phase, run code by code as the
    logic's search asks for them."""

    def __init__(self, env, workdir, workers=None):
        self.env = env
        self.workdir = Path(workdir)
        self.workers = workers
        self.found = {}
        self.release = None

    def aim(self, code):
        """Release time with the tank at rest, so that each phase can be set at the release."""
        data = bench.run(self.workdir / "realign_aim", realign_deck(self.env, code, 0, REALIGN_EDGE, aim=True))
        self.release = release_time(data, self.env["vdd"])

    def errors(self, code):
        if self.release is None:
            self.aim(code)
        jobs = [(self.workdir / f"realign_code{code}_phase{phase}", realign_deck(self.env, code, phase, self.release))
                for phase in TANK_PHASES]
        self.found[code] = [release_error(data, self.env["vdd"]) for data in bench.run_all(jobs, self.workers)]
        return [run["error"] for run in self.found[code]]

    def phase_offset(self):
        """Largest distance in degrees between a run's tank phase at its release and the phase set."""
        moves = [((run["release"] - self.release) * F_VCO * 360 + 180) % 360 - 180
                 for runs in self.found.values() for run in runs]
        return max(abs(move) for move in moves)


def calibrated_release(env, workdir, workers=None):
    """Release code by the logic's search over the tank phases, the trials in the order they ran,
    and the runs behind them."""
    start, steps = realign.search_limits()
    runs = ReleaseRuns(env, workdir, workers)
    code, trials = realign.calibrate(runs.errors, start, steps, count=len(TANK_PHASES))
    return code, trials, runs


def measure(data, vdd):
    for name in ("time", "v(rstb)", "v(fb)"):
        if name not in data:
            raise bench.MeasureError(f"the record lacks {name}")
    return first_feedback(data["time"], data["v(rstb)"], data["v(fb)"], vdd)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--phases", action="store_true", help="the tied code at eight source phases instead of every code")
    args = parser.parse_args()
    env = bench.corner()
    vdd = env["vdd"]
    workdir = env["dir"]
    runs = [(TIED_CODE, phase) for phase in SWEEP_PHASES] if args.phases else [(code, CODE_PHASE) for code in CODES]
    jobs = [(workdir / f"code{code}_phase{phase}", chain_deck(env, code, phase)) for code, phase in runs]
    results = [measure(data, vdd) for data in bench.run_all(jobs)]
    delays = np.array([result["delay"] for result in results])
    periods = np.array([result["period"] for result in results])
    duties = np.array([result["duty"] for result in results])

    if args.phases:
        for phase, delay in zip(SWEEP_PHASES, delays):
            print(f"phase{phase}_to_fb_ns = {delay * 1e9:.4f}")
        print(f"phase_spread_ps = {np.ptp(delays) * 1e12:.1f}")
    else:
        steps = code_steps(delays)
        for code, delay in zip(CODES, delays):
            print(f"code{code}_to_fb_ns = {delay * 1e9:.4f}")
        print(f"step_min_ps = {steps.min() * 1e12:.1f}")
        print(f"step_max_ps = {steps.max() * 1e12:.1f}")
        print(f"step_error_ps = {step_error(steps) * 1e12:.1f}")
        print(f"monotone = {int(np.all(steps > 0))}")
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
