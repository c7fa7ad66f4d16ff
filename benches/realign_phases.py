"""realign and the dividers from a tank-like source: where div2_cml's runt window lies against its retimed
release, and the first fb error over the tank phase at the calibrated release code."""

import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import divider_release as release
import model_bench
import pllbench as bench

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from model import realign as search  # noqa: E402
from model import sequence  # noqa: E402

F_VCO = release.F_VCO
CYCLE = release.CYCLE
OMEGA = 2 * np.pi * F_VCO
REF2X_PERIOD = bench.REF_PERIOD / 2
AMPLITUDE = release.AMPLITUDE
# a 4 ps largest step stopped with too small a time step on the release edge at ff
STEP = 3e-12
PARALLEL_RUNS = 4

# tank seen from the divider inputs, each side against vdd: the coil half (0.6 nH, q = 10 at 4 GHz)
# as its parallel loss resistance, the capacitance that resonates it at 4 GHz, and the coil itself
COIL = 0.6e-9
COIL_Q = 10
TANK_R = OMEGA * COIL * COIL_Q
TANK_C = 1 / (OMEGA ** 2 * COIL)
# input loads of div2_core and div2_retime, taken out of the bench's tank capacitance so that
# each loaded node still resonates at 4 GHz and the two clocks keep their phase
CORE_LOAD = 25e-15
RETIME_LOAD = 13e-15

# ref2x starts high and falls at 1 ns, so wake at 0.3 ns is taken on the falling edges at 1 and
# 9 ns and realign releases on the rising edge near 13 ns. A release near 5 ns, on a short ref2x
# pulse for the synchroniser, gave the same first fb errors but moved the runt window's edge by about
# 4 ps of retime delay at tt, where a release near 21 ns agreed with this one, so the dividers are
# held in reset with the tank running for 13 ns.
REF2X_FALL = 1e-9
WAKE = 0.3e-9
EDGE = 50e-12
REF_EDGE = 100e-12
RELEASE_EDGE = REF2X_FALL + REF2X_PERIOD / 2 + REF2X_PERIOD + EDGE / 2
# tank phases of the pair of runs that measures the delay of the pll's ref2x drive and fb load
OFFSET_PHASES = (0.0, 180.0)
# a run ends at its first fb edge once the ref2x edge one period after the release has passed, and
# at the latest at the last fb edge that first_error accepts, half a period past that ref2x edge,
# because the dividers' latency reaches 10 ns at slow and cold and a runt adds up to 0.75 ns
FIRST_WITHIN = 1.5 * REF2X_PERIOD + 0.2e-9
TARGET_PASSED = 0.1e-9

# delay sweep of the retime clock
DELAY_STEPS = 16
DELAY_FINEST = 1e-12
# halvings of the coarse step at most, so that a runt's two edges cost a bounded number of runs
DELAY_ROUNDS = 4
DELAY_CODE = 1
# phase of the retime clock at the release edge in the delay sweep. It is held while div2_core's clock
# is advanced by the added delay, so rstb meets the retime master at the same point of its clock in
# every run (30 to 60 degrees into its open half over the corners) and only the release moves against
# div2_core. A fixed tank with a delayed retime clock would also move rstb against the retime master,
# whose output then follows rstb through its open half and not the delay.
DELAY_SOURCE_PHASE = 290
JUMP = 100e-12
MARGIN_MIN_DEG = 90

# phase sweep: the search's codes at two phases half a cycle apart, its last two codes at eight,
# and the calibrated code refined where neighbouring phases differ
COARSE_PHASES = (0.0, 180.0)
PHASES = tuple(float(phase) for phase in range(0, 360, 45))
PHASE_FINEST = 2.0
PHASE_ROUNDS = 3
PHASE_NEIGHBOUR = 50e-12
# the sampler bench up to its window search, which gives W for the calibration's tie rule
SAMPLER_DECK = Path(__file__).with_name("sampler.sp")
SAMPLER_STOP = "* decisions"


# measurement

def first_error(t, ref2x, rstb, fb, vdd, period=REF2X_PERIOD):
    """Release, the ref2x edge it was taken on, and the first fb edge against the ref2x edge one
    period later, the comparison that the PFD makes first. Positive is late."""
    release_at = bench.crossings(t, rstb, vdd / 2, "rise")
    if release_at.size != 1:
        raise bench.MeasureError(f"rstb_div rises {release_at.size} times, not once")
    edges = bench.crossings(t, ref2x, vdd / 2, "rise")
    before = edges[edges < release_at[0]]
    if before.size == 0:
        raise bench.MeasureError("no ref2x edge before the release")
    taken = before[-1]
    if release_at[0] - taken > period / 2:
        raise bench.MeasureError("the release is not on a rising ref2x edge")
    after = edges[edges > taken + period / 2]
    if after.size == 0:
        raise bench.MeasureError("no ref2x edge after the release edge")
    target = after[0]
    if abs(target - taken - period) > period / 100:
        raise bench.MeasureError("ref2x edges are not one period apart")
    fb = np.asarray(fb, dtype=float)
    rises = bench.crossings(t, fb, vdd / 2, "rise")
    if fb[0] > vdd / 2 or np.any(rises <= release_at[0]):
        raise bench.MeasureError("fb is not held low up to the release")
    if rises.size == 0:
        raise bench.MeasureError("no fb edge after the release")
    error = rises[0] - target
    # the wake bench takes the nearest ref2x edge, which is this one while the error is under half a period
    if abs(error) >= period / 2:
        raise bench.MeasureError(f"the first fb edge is {error * 1e9:.2f} ns from its ref2x edge")
    return {"release": float(release_at[0]), "taken": float(taken), "error": float(error)}


def clock_lag(t, main, delayed, until, cycle=CYCLE, count=8):
    """Lag of the delayed clock's rising zero crossings behind the main clock's, over the last
    count cycles before until, from 0 up to one cycle."""
    main_rises = bench.crossings(t, main, 0.0, "rise")
    delayed_rises = bench.crossings(t, delayed, 0.0, "rise")
    main_rises = main_rises[main_rises < until][-count:]
    delayed_rises = delayed_rises[delayed_rises < until][-count:]
    if main_rises.size < count or delayed_rises.size < count:
        raise bench.MeasureError("too few clock cycles before the release")
    lags = (delayed_rises[:, None] - main_rises[None, :]) % cycle
    # a lag a hair under one cycle is a lag near zero
    lags = np.where(lags > cycle - 0.5e-12, lags - cycle, lags).min(axis=1)
    if np.ptp(lags) > 1e-12:
        raise bench.MeasureError(f"the clock lag moves by {np.ptp(lags) * 1e12:.1f} ps over {count} cycles")
    return float(np.mean(lags))


def circular_steps(values):
    """Differences of each value to the next, and of the last to the first."""
    values = np.asarray(values, dtype=float)
    return np.roll(values, -1) - values


def runt_points(delays, edges, cycle=CYCLE, jump=JUMP):
    """Indices of the points inside a runt window. The sweep spans one cycle in delay and wraps.

    A point is in the window where its first fb edge is later than a neighbour's by more than one
    cycle plus jump, or lies within jump of a neighbour that is in the window.
    """
    delays, edges = checked_sweep(delays, edges, cycle)
    count = delays.size
    inside = np.zeros(count, dtype=bool)
    for index in range(count):
        for neighbour in ((index - 1) % count, (index + 1) % count):
            if edges[index] - edges[neighbour] > cycle + jump:
                inside[index] = True
    changed = True
    while changed:
        changed = False
        for index in np.nonzero(inside)[0]:
            for neighbour in ((index - 1) % count, (index + 1) % count):
                if not inside[neighbour] and abs(edges[neighbour] - edges[index]) <= jump:
                    inside[neighbour] = True
                    changed = True
    return np.nonzero(inside)[0]


def checked_sweep(delays, edges, cycle):
    delays = np.asarray(delays, dtype=float)
    edges = np.asarray(edges, dtype=float)
    if delays.ndim != 1 or delays.shape != edges.shape or delays.size < 3:
        raise bench.MeasureError("a sweep needs three points or more, one edge a delay")
    if not (np.all(np.isfinite(delays)) and np.all(np.isfinite(edges))):
        raise bench.MeasureError("a sweep holds a value that is not finite")
    if np.any(np.diff(delays) <= 0) or delays[0] < 0 or delays[-1] >= cycle:
        raise bench.MeasureError("delays must rise within one cycle from zero")
    return delays, edges


def release_margin(delays, edges, cycle=CYCLE, jump=JUMP):
    """Distance in degrees of tank phase from zero added delay to the nearest edge of a runt window.

    An edge is placed at the last point outside the window, so the figure is a lower bound. Where no
    point lies in a window, the window is narrower than the sweep's finest step and lies between the
    two points across which the first fb edge moves by one cycle, and those points bound it.
    """
    delays, edges = checked_sweep(delays, edges, cycle)
    count = delays.size
    inside = np.zeros(count, dtype=bool)
    inside[runt_points(delays, edges, cycle, jump)] = True
    if inside.all():
        raise bench.MeasureError("every point of the delay sweep is in the runt window")
    if inside[0]:
        return 0.0
    if inside.any():
        bounds = [delays[index] for index in range(count)
                  if not inside[index] and (inside[(index - 1) % count] or inside[(index + 1) % count])]
    else:
        steps = circular_steps(edges)
        moves = np.nonzero(np.abs(np.abs(steps) - cycle) <= jump)[0]
        if moves.size == 0:
            raise bench.MeasureError("the first fb edge moves by no whole cycle over the delay sweep, "
                                     "so the runt window cannot be placed")
        bounds = [delays[index] for move in moves for index in (move, (move + 1) % count)]
    distances = [min(bound, cycle - bound) for bound in bounds]
    return float(360.0 * min(distances) / cycle)


def to_refine(values, positions, span, finest, needs):
    """Midpoints of the neighbouring pairs whose values need() flags, on a circle of the given span,
    where the pair lies farther apart than finest."""
    values = np.asarray(values, dtype=float)
    positions = np.asarray(positions, dtype=float)
    if values.shape != positions.shape or values.size < 2:
        raise bench.MeasureError("refinement needs two points or more, one value a position")
    if not (np.all(np.isfinite(values)) and np.all(np.isfinite(positions))):
        raise bench.MeasureError("refinement input holds a value that is not finite")
    if np.any(np.diff(positions) <= 0) or positions[0] < 0 or positions[-1] >= span:
        raise bench.MeasureError("positions must rise within one span from zero")
    middles = []
    for index in range(values.size):
        following = (index + 1) % values.size
        gap = (positions[following] - positions[index]) % span
        if needs(values[following] - values[index]) and gap > finest:
            middles.append((positions[index] + gap / 2) % span)
    return middles


def delay_needs(step, jump=JUMP):
    """A step of the first fb edge beyond jump from zero is refined in the delay sweep."""
    return abs(step) > jump


def phase_needs(step, cycle=CYCLE, limit=PHASE_NEIGHBOUR):
    """Neighbouring phases whose errors differ by more than limit from zero and from one cycle."""
    return abs(step) > limit and abs(abs(step) - cycle) > limit


def worst_magnitude(errors):
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise bench.MeasureError("no finite errors to take the worst of")
    return float(np.max(np.abs(errors)))


# deck

def tank_side(name, source, node, vdd, phase, sign, load):
    """One side of the tank model: a sine source through the tank's parallel resistance into the
    coil and the rest of the tank capacitance, both to vdd."""
    capacitance = TANK_C - load
    return [f"v{name} {source} 0 sin({vdd} {sign * AMPLITUDE} {F_VCO:.6g} 0 0 {phase:.4f})",
            f"r{name} {source} {node} {TANK_R:.4g}",
            f"l{name} {node} vdd {COIL:.4g}",
            f"c{name} {node} vdd {capacitance:.5g}"]


def reference_edges(doubler, release_edge, stop):
    """Mid-edge times (s) and levels of a reference at ref_t whose doubled rising edges fall on
    release_edge less one period and every period after it, as after the duty trim.

    doubler is (rise, fall), the doubler's delays from a rising and a falling ref_t edge. The release
    edge is made from a rising ref_t edge and the one before it from a falling one, as in the pll.
    An early rising edge gives realign its two falling ref2x edges ahead of the release edge.
    """
    rise, fall = doubler
    if not (0 < rise < REF2X_PERIOD / 2 and 0 < fall < REF2X_PERIOD / 2):
        raise bench.MeasureError(f"doubler delays of {rise * 1e12:.1f} and {fall * 1e12:.1f} ps are not plausible")
    edges = [(release_edge - 1.5 * REF2X_PERIOD - rise, 1)]
    target = release_edge - REF2X_PERIOD
    while target < stop:
        falling = len(edges) % 2 == 1
        edges.append((target - (fall if falling else rise), 0 if falling else 1))
        target += REF2X_PERIOD
    times = [time for time, _ in edges]
    if times[0] <= WAKE + EDGE or np.any(np.diff(times) <= 2 * EDGE):
        raise bench.MeasureError("the reference edges do not fit ahead of the release")
    return edges


def product_drive(vdd, edges):
    """ref2x from the doubler on a reference through 200 ohm with 100 ps edges, and the loads that the
    pll hangs on ref2x and fb besides realign: the pfd, the sampler's inputs and wire."""
    points = ["0 0"]
    level = 0
    for time, new in edges:
        points += [f"{time - REF_EDGE / 2:.6g} {level * vdd}", f"{time + REF_EDGE / 2:.6g} {new * vdd}"]
        level = new
    return [f"vref ref_src 0 pwl({' '.join(points)})",
            "rref ref_src ref_t 200",
            "cin_ref_t ref_t 0 2f",
            "xdbl ref_t ref2x vdd 0 doubler",
            "xpfd ref2x fb rstb_pfd up upb dn dnb vdd 0 pfd",
            "cup up 0 15f", "cupb upb 0 15f", "cdn dn 0 15f", "cdnb dnb 0 15f",
            "cw_ref2x ref2x 0 10f", "cin_ref2x ref2x 0 6f", "cin_fb fb 0 3f"]


def phase_deck(env, code, phase, delay=None, doubler=None):
    """realign and the dividers, released once after wake with the tank at phase (degrees) at the
    release edge. With a delay, div2_core is driven by a div2_retime of the bench on a clock delayed
    by that much, in place of div2_cml's own. With the doubler's delays, ref2x comes from the doubler
    and ref2x and fb carry the pll's loads. The run ends at the first fb edge after the ref2x edge
    that it is compared with, or half a period after that edge."""
    vdd = env["vdd"]
    release_edge = RELEASE_EDGE
    start = (phase - 360 * F_VCO * release_edge) % 360
    title = f"realign phases, code {code}, phase {phase:g}" + ("" if delay is None else f", delay {delay * 1e12:.2f} ps")
    lines = [title, f".include {env['header']}", f".include {env['netlist']}", f"vdd vdd 0 {vdd}", f"ven en 0 {vdd}"]
    for name, level in bench.bits("rel", code, 3).items():
        lines.append(f"v{name} {name} 0 {level * vdd}")

    # ref2x and wake from the logic, 50 ps edges
    stop = release_edge + FIRST_WITHIN
    if doubler is None:
        lines += [f"vref2x ref2x_src 0 pulse({vdd} 0 {REF2X_FALL:.6g} {EDGE:.3g} {EDGE:.3g} "
                  f"{REF2X_PERIOD / 2 - EDGE:.6g} {REF2X_PERIOD:.6g})",
                  "rref2x ref2x_src ref2x 200",
                  "cload_pfd rstb_pfd 0 5f"]
    else:
        lines += product_drive(vdd, reference_edges(doubler, release_edge, stop))
    lines += [f"vwake wake_src 0 pwl(0 0 {WAKE:.6g} 0 {WAKE + EDGE:.6g} {vdd})",
              "rwake wake_src wake 200",
              "xrealign ref2x wake rstb_div rstb_pfd vdd 0 realign"]

    # tank
    main_load = CORE_LOAD + (RETIME_LOAD if delay is None else 0)
    lines += tank_side("sp", "sp", "inp", vdd, start, 1, main_load)
    lines += tank_side("sn", "sn", "inn", vdd, start, -1, main_load)
    if delay is not None:
        lagged = (start - 360 * F_VCO * delay) % 360
        lines += tank_side("dp", "dp", "dinp", vdd, lagged, 1, RETIME_LOAD)
        lines += tank_side("dn", "dn", "dinn", vdd, lagged, -1, RETIME_LOAD)

    # dividers with the loads of the pll
    lines += ["ib0 vdd ib0 50u", "ib1 vdd ib1 50u"]
    if delay is None:
        lines.append("xdiv2 inp inn en rstb_div rel0 ib0 q2p q2n vdd 0 div2_cml")
    else:
        lines += ["xretime dinp dinn en rstb_div ib0 runp runn vdd 0 div2_retime",
                  "xcore inp inn en runp runn rel0 ib0 q2p q2n vdd 0 div2_core"]
    lines += ["xc2c q2p q2n en ib1 clk2g vdd 0 cml2cmos",
              "xdiv16 clk2g rstb_div rel1 rel2 fb vdd 0 div16_tspc",
              "cw_q2p q2p 0 10f",
              "cw_q2n q2n 0 10f",
              "cw_clk2g clk2g 0 10f",
              "cw_fb fb 0 20f" if doubler is None else "cw_fb fb 0 15f"]

    saved = "v(ref2x) v(rstb_div) v(fb) v(inp) v(inn)" + ("" if delay is None else " v(dinp) v(dinn)")
    if delay is None:
        saved += " v(xdiv2.runp) v(xdiv2.runn)"
    lines += [
        # the synchroniser flops start cleared, as after a standby
        ".ic v(xrealign.sync1)=0 v(xrealign.sync2)=0",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        f"save {saved}",
        f"stop when v(fb) > {vdd / 2:.6g} when time > {release_edge + REF2X_PERIOD + TARGET_PASSED:.6g}",
        f"tran {STEP / 2:.3g} {stop:.6g} 0 {STEP:.3g}",
        f"write run.raw {saved}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def sampler_deck(env, source=SAMPLER_DECK):
    """The sampler bench's deck up to its decisions, ending on the window W."""
    text = Path(source).read_text()
    if SAMPLER_STOP not in text or "let edges[n]" not in text:
        raise bench.BenchError(f"{source} has no window search ending before '{SAMPLER_STOP}'")
    lines = text[:text.index(SAMPLER_STOP)].splitlines()
    return "\n".join(["sampler window for the release calibration", f".include {env['header']}",
                      f".include {env['netlist']}", *lines[1:],
                      "let window_w = (edges[2] - edges[0]) / 2", "echo window_w = $&window_w",
                      "echo doubler_rise = $&dxr", "echo doubler_fall = $&dxf",
                      "quit", ".endc", ".end"]) + "\n"


def sampler_window(env, folder):
    """W of the sampler at the corner, and the doubler's delays from a rising and a falling ref_t edge
    with the sampler and the pfd on ref2x."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(sampler_deck(env))
    bench.run_deck(folder)
    window = model_bench.echoed(folder, "window_w")
    if not 20e-12 < window < 300e-12:
        raise bench.BenchError(f"the sampler window of {window * 1e12:.1f} ps is not plausible")
    return window, (model_bench.echoed(folder, "doubler_rise"), model_bench.echoed(folder, "doubler_fall"))


# delay of the pll's ref2x drive and fb load

def first_crossing(t, v, after):
    """First zero crossing of v in either direction after a time."""
    times = np.concatenate([bench.crossings(t, v, 0.0, "rise"), bench.crossings(t, v, 0.0, "fall")])
    times = np.sort(times[times > after])
    if times.size == 0:
        raise bench.MeasureError("the retimed release never switches")
    return float(times[0])


def release_parts(data, vdd):
    """ref2x edge to the release, and the retimed release to the first fb edge."""
    measured = first_error(data["time"], record(data, "v(ref2x)"), record(data, "v(rstb_div)"), record(data, "v(fb)"), vdd)
    run = first_crossing(data["time"], record(data, "v(xdiv2.runp)") - record(data, "v(xdiv2.runn)"), measured["release"])
    fb = measured["taken"] + REF2X_PERIOD + measured["error"]
    return measured["release"] - measured["taken"], fb - run


def drive_offset(ideal, product, jump=JUMP):
    """Added delay of the first fb edge with the pll's ref2x drive and fb load, from pairs of
    (release delay, retimed release to first fb) of the ideal and the product deck at the same tank
    phases, with its release and divider parts. A pair whose divider parts differ by more than jump
    has a runt in one deck and is left out. The kept pairs must agree within 10 ps, and the largest
    is taken, because the late errors set relock where a runt remains (26.1 and 21.1 ps at ss)."""
    if len(ideal) != len(product) or not ideal:
        raise bench.MeasureError("the offset needs one product run for each ideal run")
    values = np.array([[*a, *b] for a, b in zip(ideal, product)], dtype=float)
    if values.shape[1] != 4 or not np.all(np.isfinite(values)):
        raise bench.MeasureError("an offset run holds a value that is not finite")
    release = values[:, 2] - values[:, 0]
    divider = values[:, 3] - values[:, 1]
    kept = np.abs(divider) <= jump
    if not kept.any():
        raise bench.MeasureError("every offset pair has a runt in one deck")
    offsets = release[kept] + divider[kept]
    if np.ptp(offsets) > 10e-12:
        raise bench.MeasureError(f"the offsets {np.round(offsets * 1e12, 1)} ps disagree")
    largest = int(np.argmax(offsets))
    return float(offsets[largest]), float(release[kept][largest]), float(divider[kept][largest]), float(np.ptp(offsets))


def measured_offset(env, code, doubler):
    jobs = []
    for phase in OFFSET_PHASES:
        jobs.append((env["dir"] / f"offset_ideal_phase{phase:05.1f}", phase_deck(env, code, phase)))
        jobs.append((env["dir"] / f"offset_pll_phase{phase:05.1f}", phase_deck(env, code, phase, doubler=doubler)))
    parts = [release_parts(data, env["vdd"]) for data in bench.run_all(jobs, PARALLEL_RUNS)]
    return drive_offset(parts[0::2], parts[1::2])


# relock from the sweep

def relock_corner(env, workdir):
    """Block figures that relock needs at the corner: the band search's lock point and the window's
    lowest gain, the pump current, the vtune load, the filter at the lock voltage and the standby droops."""
    corner = model_bench.Corner(env, workdir)
    corner.temp = float(os.environ.get("SIGNOFF_TEMP", "27"))
    with ThreadPoolExecutor(max_workers=2) as pool:
        pumping = pool.submit(corner.pump)
        corner.oscillator()
        pumping.result()
    with ThreadPoolExecutor(max_workers=3) as pool:
        for job in [pool.submit(step) for step in (corner.load, corner.lpf, corner.standby)]:
            job.result()
    return corner


def relock_figures(corner, errors, waits=None):
    """Relock from the latest and the earliest first error of the sweep at the calibrated code."""
    late, early = search.extremes(errors)
    out = model_bench.relock_times(corner, late, early, waits)
    return {"relock_from_late_ps": late * 1e12, "relock_from_early_ps": early * 1e12, **out}


def corner_figures(corner):
    names = {"band": ("band", 1), "lock_vtune_v": ("vlock", 1), "kvco_window_low_mhz_per_v": ("kvco_low", 1e-6),
             "icp_ua": ("icp", 1e6), "vtune_load_pf": ("cload", 1e12), "droop_mv": ("droop", 1e3),
             "droop_vtune_mv": ("droop_vtune", 1e3)}
    values = {name: getattr(corner, key) * scale for name, (key, scale) in names.items()}
    values.update({f"{name}_{'ohm' if name[0] == 'r' else 'pf'}": corner.filter[name] * (1 if name[0] == "r" else 1e12)
                   for name in ("r1", "c1", "c2", "r3", "c3")})
    return values


# runs

def record(data, name):
    if name not in data:
        raise bench.MeasureError(f"the record lacks {name}")
    return data[name]


def delay_point(data, vdd):
    """Measured clock lag and first fb edge against its ref2x edge for one delay run."""
    measured = first_error(data["time"], record(data, "v(ref2x)"), record(data, "v(rstb_div)"), record(data, "v(fb)"), vdd)
    main = record(data, "v(inp)") - record(data, "v(inn)")
    delayed = record(data, "v(dinp)") - record(data, "v(dinn)")
    return clock_lag(data["time"], main, delayed, measured["release"]), measured["error"]


def delay_sweep(env):
    """First fb edge over one cycle of added retime clock delay, refined near every jump."""
    vdd = env["vdd"]
    results = {}

    def run_delays(delays):
        jobs = [(env["dir"] / f"delay{delay * 1e12:07.3f}",
                 phase_deck(env, DELAY_CODE, (DELAY_SOURCE_PHASE + 360 * F_VCO * delay) % 360, delay))
                for delay in delays]
        for delay, data in zip(delays, bench.run_all(jobs, PARALLEL_RUNS)):
            results[delay] = delay_point(data, vdd)

    run_delays([index * CYCLE / DELAY_STEPS for index in range(DELAY_STEPS)])
    for _ in range(DELAY_ROUNDS):
        asked = sorted(results)
        edges = [results[delay][1] for delay in asked]
        more = [delay for delay in to_refine(edges, asked, CYCLE, DELAY_FINEST, delay_needs) if delay not in results]
        if not more:
            break
        run_delays(more)

    asked = np.array(sorted(results))
    lags = np.array([results[delay][0] for delay in asked])
    edges = np.array([results[delay][1] for delay in asked])
    off = (lags - asked + CYCLE / 2) % CYCLE - CYCLE / 2
    if np.any(np.abs(off) > 3e-12):
        raise bench.MeasureError(f"the retime clock lags the asked delay by up to {np.max(np.abs(off)) * 1e12:.1f} ps")
    return asked, lags, edges


def phase_errors(env, code, phases, known):
    """First fb errors at the code over the phases, running those not yet in known, a dict of
    (code, phase) to error that it extends."""
    vdd = env["vdd"]
    wanted = [phase for phase in phases if (code, phase) not in known]
    jobs = [(env["dir"] / f"code{code}_phase{phase:07.3f}", phase_deck(env, code, phase)) for phase in wanted]
    for phase, data in zip(wanted, bench.run_all(jobs, PARALLEL_RUNS)):
        known[(code, phase)] = first_error(data["time"], record(data, "v(ref2x)"), record(data, "v(rstb_div)"),
                                           record(data, "v(fb)"), vdd)["error"]
    return np.array([known[(code, phase)] for phase in phases])


def staged_search(errors_at, start, steps, window):
    """The logic's release code search (search.calibrate), first on errors_at(code, COARSE_PHASES),
    then again on errors_at(code, PHASES) from the code before the coarse search's last, with the
    moves left. So only the last two codes are read at every phase; a code before them is taken to
    score with the sign of its two phases. Returns the code and both searches' trials."""
    _, coarse = search.calibrate(lambda code: errors_at(code, COARSE_PHASES), start, steps, window=window)
    index = max(len(coarse) - 2, 0)
    code, full = search.calibrate(lambda code: errors_at(code, PHASES), coarse[index].code, steps - index,
                                  window=window)
    return code, coarse, full


def refined_sweep(env, code, known):
    """First fb errors at the code over PHASES, refined where neighbouring phases differ."""
    phase_errors(env, code, PHASES, known)
    for _ in range(PHASE_ROUNDS):
        asked = sorted(phase for run_code, phase in known if run_code == code)
        more = [phase for phase in to_refine([known[(code, p)] for p in asked], asked, 360.0, PHASE_FINEST, phase_needs)
                if (code, phase) not in known]
        if not more:
            break
        phase_errors(env, code, more, known)
    asked = sorted(phase for run_code, phase in known if run_code == code)
    return asked, np.array([known[(code, phase)] for phase in asked])


def main():
    env = bench.corner()
    began = time.monotonic()

    # the block figures for relock and the sampler window beside the sweeps, in folders of their own
    start, steps = search.search_limits()

    def sampler_and_offset():
        window, doubler = sampler_window(env, env["dir"] / "sampler")
        return window, doubler, measured_offset(env, start, doubler)

    # the delay sweep beside the code search, which waits for the offset
    side = ThreadPoolExecutor(max_workers=3)
    blocks = side.submit(relock_corner, env, env["dir"] / "blocks")
    measuring = side.submit(sampler_and_offset)
    sweeping = side.submit(delay_sweep, env)
    side.shutdown(wait=False)

    # the ideal ref2x and the light fb load of the sweep leave out a delay of the pll, which the
    # offset pair measures at the corner and every sweep error carries
    window, doubler, (offset, release_part, divider_part, spread) = measuring.result()
    print(f"sampler_window_ps = {window * 1e12:.1f}")
    print(f"doubler_rise_ps = {doubler[0] * 1e12:.1f}")
    print(f"doubler_fall_ps = {doubler[1] * 1e12:.1f}")
    print(f"drive_release_ps = {release_part * 1e12:.1f}")
    print(f"drive_divider_ps = {divider_part * 1e12:.1f}")
    print(f"drive_offset_ps = {offset * 1e12:.1f}")
    print(f"drive_offset_spread_ps = {spread * 1e12:.1f}")

    # the logic's own search from CAL_START_CODE of pll_seq, its last two codes tried at every phase;
    # every error carries the drive offset
    known = {}
    code, coarse, full = staged_search(lambda code, wanted: phase_errors(env, code, wanted, known) + offset,
                                       start, steps, window)
    chosen_phases, chosen = refined_sweep(env, code, known)
    chosen = chosen + offset
    for (run_code, phase), error in sorted(known.items()):
        print(f"code{run_code}_phase{phase:.1f}_error_ps = {(error + offset) * 1e12:.1f}")
    for trial in coarse:
        print(f"code{trial.code}_coarse_score = {trial.score}")
    for trial in full:
        print(f"code{trial.code}_score = {trial.score}")
    print(f"calibrated_code = {code}")
    print(f"phase_points = {len(chosen_phases)}")
    print(f"realign_error_max_ps = {chosen.max() * 1e12:.1f}")
    print(f"realign_error_min_ps = {chosen.min() * 1e12:.1f}")
    print(f"realign_error_ps = {worst_magnitude(chosen) * 1e12:.1f}")
    sys.stdout.flush()

    asked, lags, edges = sweeping.result()
    for delay, lag, edge in zip(asked, lags, edges):
        print(f"delay{delay * 1e12:.2f}ps_lag_ps = {lag * 1e12:.2f}")
        print(f"delay{delay * 1e12:.2f}ps_error_ps = {edge * 1e12:.1f}")
    inside = runt_points(asked, edges)
    print(f"delay_points = {asked.size}")
    print(f"runt_points = {inside.size}")
    if inside.size:
        print(f"runt_from_deg = {360 * asked[inside].min() / CYCLE:.1f}")
        print(f"runt_to_deg = {360 * asked[inside].max() / CYCLE:.1f}")
    print(f"release_margin_deg = {release_margin(asked, edges):.1f}")
    print(f"phase_runs = {len(known)}")
    print(f"release_runs = {asked.size + 2 * len(OFFSET_PHASES) + len(known)}")
    sys.stdout.flush()

    corner = blocks.result()
    model_bench.report(corner_figures(corner))
    model_bench.report(relock_figures(corner, chosen))
    print(f"wall_s = {time.monotonic() - began:.0f}")
    print(f"cpu_s = {bench.children_cpu():.0f}")


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, bench.MeasureError, search.RealignError) as error:
        print(f"realign_phases bench failed: {error}", file=sys.stderr)
        sys.exit(1)
