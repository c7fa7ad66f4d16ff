"""Wake from standby on transistors: oscillator start, pump restart and the realigned first comparison."""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import pllbench as bench

CYCLE = bench.REF_PERIOD
# the logic's registered outputs follow the ref_clk edge by this much, well inside their 8 ns budget
OUTPUT_DELAY = 1e-9
EN_EDGE = 1
AFTER_FIRST = 12e-9
ENVELOPE = 2e-9
C1, C2, C3 = 130e-12, 5e-12, 2.8e-12
VCO_PERIOD = 1 / bench.VCO_TARGET
CODE_STEP_PS = VCO_PERIOD * 1e12
CODES = range(8)
RUN_CODE = 1
# start phases of the tank: the kicks delayed by a quarter period, or of the other sign, or both
KICKS = ((0.0, 1), (62.5e-12, 1), (0.0, -1), (62.5e-12, -1))
KICK_SPACING = 4e-9
PARALLEL_RUNS = 4
PUMP_TOLERANCE = 5e-3

INNER = ["outp", "outn", "vc", "vcap", "vtune", "xcp.vbp", "up", "dn"]
LOADS = {"clk_outp": "300f", "clk_outn": "300f", "ref_clk": "20f"}
SEQUENCER = bench.ROOT / "rtl" / "pll_seq.sv"
CONTROL = bench.ROOT / "rtl" / "pll_ctrl.sv"
WAITS = ("WAKE_WAIT_CYCLES", "PUMP_SETTLE_CYCLES")


def pll_ports(path=bench.ROOT / "analog" / "pll.sp"):
    """Port names of the pll subcircuit, in order."""
    text = re.sub(r"\n\+", " ", Path(path).read_text())
    found = re.search(r"^\.subckt\s+pll\s+(.*)$", text, re.M | re.I)
    if not found:
        raise bench.BenchError(f"no pll subcircuit in {path}")
    return [word for word in found.group(1).split() if "=" not in word]


def probe(ports, net):
    """A pll net as seen from the bench: its own name when it is a port, else the inner name."""
    return net if net in ports else f"xpll.{net}"


# waits of the logic

def module_parameters(text, module):
    """Parameter defaults of one module as name -> text of the value."""
    found = re.search(rf"\bmodule\s+{module}\s*#\s*\((.*?)\)\s*\(", text, re.S)
    if not found:
        raise bench.BenchError(f"no parameter list of module {module}")
    body = re.sub(r"//[^\n]*", "", found.group(1))
    values = {}
    for item in body.split(","):
        match = re.fullmatch(r"\s*parameter\s+(?:int\s+)?(\w+)\s*=\s*(.*?)\s*", item, re.S)
        if not match:
            raise bench.BenchError(f"unread parameter of module {module}: {item.strip()!r}")
        values[match.group(1)] = match.group(2)
    return values


def instance_overrides(text, module):
    """Parameter overrides of the one instance of module as name -> text of the value."""
    found = re.findall(rf"^\s*{module}\s*#\s*\((.*?)\)\s*\w+\s*\(", text, re.S | re.M)
    plain = re.findall(rf"^\s*{module}\s+\w+\s*\(", text, re.M)
    if len(found) + len(plain) != 1:
        raise bench.BenchError(f"{len(found) + len(plain)} instances of {module}, one expected")
    if plain:
        return {}
    overrides = {}
    for item in re.sub(r"//[^\n]*", "", found[0]).split(","):
        match = re.fullmatch(r"\s*\.(\w+)\s*\(\s*(.*?)\s*\)\s*", item, re.S)
        if not match:
            raise bench.BenchError(f"unread override of {module}: {item.strip()!r}")
        overrides[match.group(1)] = match.group(2)
    return overrides


def whole_cycles(text, name):
    if not re.fullmatch(r"[0-9]+", text):
        raise bench.BenchError(f"{name} = {text!r} is not a whole number of cycles")
    value = int(text)
    if value < 1:
        raise bench.BenchError(f"{name} = {value} cycles, at least 1 expected")
    return value


def logic_waits(sequencer=SEQUENCER, control=CONTROL):
    """The sequencer's wake waits in ref_clk cycles, with the control block's overrides."""
    sequencer_text = Path(sequencer).read_text()
    control_text = Path(control).read_text()
    defaults = module_parameters(sequencer_text, "pll_seq")
    overrides = instance_overrides(control_text, "pll_seq")
    own = module_parameters(control_text, "pll_ctrl") if re.search(r"\bmodule\s+pll_ctrl\s*#", control_text) else {}
    waits = {}
    for name in WAITS:
        if name not in defaults:
            raise bench.BenchError(f"pll_seq has no parameter {name}")
        value = overrides.get(name, defaults[name])
        if value in own:
            value = own[value]
        waits[name] = whole_cycles(value, name)
    return waits


def sequence(waits, en_up):
    """Times of en rising, hold falling and wake rising. Each output is registered from the state
    one cycle earlier, so hold falls WAKE_WAIT_CYCLES after en and wake PUMP_SETTLE_CYCLES later."""
    hold_down = en_up + waits["WAKE_WAIT_CYCLES"] * CYCLE
    return {"en": en_up, "hold": hold_down, "wake": hold_down + waits["PUMP_SETTLE_CYCLES"] * CYCLE}


# deck

def step_source(name, vdd, level_at_zero, changes):
    """A logic control from the sequencer: 50 ps edges through 200 ohm."""
    level = level_at_zero
    points = [f"0 {level * vdd}"]
    for time in changes:
        points.append(f"{time:.6g} {level * vdd}")
        level = 1 - level
        points.append(f"{time + 50e-12:.6g} {level * vdd}")
    return [f"v{name} {name}_src 0 pwl({' '.join(points)})", f"r{name} {name}_src {name} 200"]


def kick_phase(delay, sign):
    """Nominal start phase of a kick train in degrees."""
    return (delay / VCO_PERIOD * 360 + (180 if sign < 0 else 0)) % 360


def kick_train(begin, end, delay, sign, spacing=KICK_SPACING):
    """PWL points of 0.1 fC kicks, 2 uA for 60 ps, every spacing from begin + delay until end."""
    points = ["0 0"]
    for start in np.arange(begin + delay, end, spacing):
        for offset, level in ((0, 0), (10e-12, 2e-6), (60e-12, 2e-6), (70e-12, 0)):
            points.append(f"{start + offset:.9g} {sign * level:g}")
    return " ".join(points)


def wake_deck(env, band, vlock, times, stop, step, ports, code=RUN_CODE, kick=KICKS[0], duty=0):
    vdd = env["vdd"]
    lines = ["wake from standby", f".include {env['header']}", f".include {env['netlist']}",
             f".include {bench.ROOT / 'analog' / 'pll.sp'}", "vdd vdd 0 {vdd}"]

    # static controls: duty code, pump code 2, the release code, bias on throughout, window comparators idle
    static = {**bench.bits("band", band, 4), **bench.bits("icp", 2, 2), **bench.bits("duty", duty, 8),
              **bench.bits("rel", code, 3), "bias_en": 1, "preset": 0, "win_en": 0}
    for name, level in static.items():
        if name in ports:
            lines.append(f"v{name} {name} 0 {level * vdd}")

    # sequencer from standby: en up, hold down after the oscillator wait, wake after the pump wait
    lines += step_source("en", vdd, 0, [times["en"]])
    lines += step_source("hold", vdd, 1, [times["hold"]])
    lines += step_source("wake", vdd, 0, [times["wake"]])

    # reference through 50 ohm, 100 ps edges
    lines.append(f"vref refsrc 0 pulse(0 {vdd} {bench.REF_DELAY} 100p 100p "
                 f"{bench.REF_PERIOD / 2 - 100e-12} {bench.REF_PERIOD})")
    lines.append("rref refsrc ref_in 50")

    # the pll's outputs carry their loads, logic inputs about 5 fF
    driven = set(static) | {"en", "hold", "ref_in", "rstb_div", "rstb_pfd", "vdd", "vss"}
    nets = ["0" if port == "vss" else port for port in ports]
    lines.append("xpll " + " ".join(nets) + " pll")
    for port in ports:
        if port not in driven:
            lines.append(f"cload_{port} {port} 0 {LOADS.get(port, '5f')}")
    lines.append(f"xrealign {probe(ports, 'ref2x')} wake rstb_div rstb_pfd vdd 0 realign")

    save = " ".join(f"v({probe(ports, net)})" for net in INNER + ["ref2x", "fb"]) + " v(rstb_div) v(rstb_pfd)"
    lines += [
        # filter held at the lock voltage through standby
        f".ic v(xpll.vc)={vlock} v(xpll.vcap)={vlock} v(xpll.vtune)={vlock}",
        # the noiseless tank starts from the circuit's own imbalance, a few hundred nV, unless it is
        # kicked while it grows, so small kicks run from en through the oscillator wait; a charge of
        # 0.1 fC every 4 ns is about the tank's thermal noise
        f"ikick xpll.outn xpll.outp pwl({kick_train(times['en'], times['hold'], *kick)})",
        ".control",
        "set num_threads=1",
        "set filetype=binary",
        f"save {save}",
        f"tran {step} {stop} 0 {step}",
        f"write run.raw {save}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


# measurements

def envelope(t, v, window):
    """Peak-to-peak of v in consecutive windows: window centres and heights."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 2 or t.shape != v.shape or not np.all(np.isfinite(v)):
        raise bench.MeasureError("envelope needs a finite record")
    edges = np.arange(t[0], t[-1] - window / 2, window)
    centres, heights = [], []
    for start in edges:
        inside = (t >= start) & (t < start + window)
        if np.count_nonzero(inside) < 2:
            raise bench.MeasureError("envelope window holds fewer than two points")
        centres.append(start + window / 2)
        heights.append(float(np.ptp(v[inside])))
    return np.array(centres), np.array(heights)


def start_time(t, v, begin, final_span=20e-9, window=ENVELOPE, within=0.1):
    """Time after begin until the envelope stays within 10 % of its mean over the last final_span."""
    centres, heights = envelope(t, v, window)
    tail = centres >= centres[-1] - final_span
    final = float(np.mean(heights[tail]))
    if final <= 0:
        raise bench.MeasureError("the oscillator does not run")
    outside = np.nonzero((centres >= begin) & (np.abs(heights - final) > within * final))[0]
    if outside.size == 0:
        return 0.0, final
    last = outside[-1]
    if tail[last]:
        raise bench.MeasureError("the oscillator envelope has not settled by the end of the run")
    return float(centres[last] + window / 2 - begin), final


def settle_time(t, v, begin, end, tolerance, window=4e-9):
    """Time after begin until the window means of v stay within tolerance of the last window's mean.

    Window means keep the short kicks of the reference edges out of the figure.
    """
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.size < 2 or t.shape != v.shape or not np.all(np.isfinite(v)):
        raise bench.MeasureError("settle time needs a finite record")
    starts = np.arange(begin, end - window + 1e-15, window)
    if starts.size < 2:
        raise bench.MeasureError("settle time needs two windows or more")
    means = []
    for start in starts:
        grid = np.linspace(start, start + window, 201)
        means.append(float(np.mean(np.interp(grid, t, v))))
    means = np.array(means)
    away = np.nonzero(np.abs(means - means[-1]) > tolerance)[0]
    return 0.0 if away.size == 0 else float(starts[away[-1]] + window - begin)


def tank_phase(t, tank, at):
    """Phase of the tank at a time, in degrees after its last rising zero crossing."""
    rises = bench.crossings(t, tank, 0.0, "rise")
    before = rises[rises <= at]
    after = rises[rises > at]
    if before.size == 0 or after.size == 0:
        raise bench.MeasureError("the tank does not cross zero around the time asked")
    return float(360.0 * (at - before[-1]) / (after[0] - before[-1]))


def widest_gap(phases):
    """Widest empty arc between phases on the circle, in degrees."""
    phases = np.sort(np.asarray(phases, dtype=float) % 360.0)
    if phases.size < 2 or not np.all(np.isfinite(phases)):
        raise bench.MeasureError("a phase spread needs two finite phases or more")
    gaps = np.diff(np.append(phases, phases[0] + 360.0))
    return float(np.max(gaps))


def calibrated_code(errors, code, step=CODE_STEP_PS, codes=CODES):
    """The code whose mean first error over the start phases lies closest to zero, each code
    moving the first fb edge earlier by one step; errors and step in ps, the lower code wins a tie."""
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0 or not np.all(np.isfinite(errors)):
        raise bench.MeasureError("calibration needs finite errors")
    if code not in codes:
        raise bench.MeasureError(f"code {code} is not a release code")
    mean = float(np.mean(errors))
    distances = [abs(mean - (candidate - code) * step) for candidate in codes]
    return list(codes)[int(np.argmin(np.round(np.array(distances) * 1e15)))]


def phase_figures(data, ports, vdd, times):
    """Figures of one wake run."""
    t = data["time"]

    def wave(net):
        key = f"v({probe(ports, net)})"
        if key not in data:
            raise bench.MeasureError(f"the record lacks {key}")
        return data[key]

    tank = wave("outp") - wave("outn")
    vco_start, amplitude = start_time(t, tank, times["en"])

    release = bench.crossings(t, data["v(rstb_div)"], vdd / 2, "rise")
    release_pfd = bench.crossings(t, data["v(rstb_pfd)"], vdd / 2, "rise")
    if release.size != 1 or release_pfd.size != 1:
        raise bench.BenchError("realign did not release exactly once")
    reference = bench.crossings(t, wave("ref2x"), vdd / 2, "rise")
    feedback = bench.crossings(t, wave("fb"), vdd / 2, "rise")
    feedback = feedback[feedback > release[0]]
    if feedback.size == 0:
        raise bench.BenchError("no fb edge after the release")
    before = reference[reference <= release[0]]
    first_error = bench.phase_errors(reference, feedback[:1])[0]
    nearest = feedback[0] - first_error
    from_rise = ((nearest - bench.REF_DELAY) % bench.REF_PERIOD) < bench.REF_PERIOD / 2

    # pump restart while the pfd is held in reset
    vbp = wave("xcp.vbp")
    recovery = settle_time(t, vbp, times["hold"], release[0], PUMP_TOLERANCE)
    last = (t >= release[0] - bench.REF_PERIOD) & (t <= release[0])
    ripple = float(np.ptp(vbp[last]))
    charge = sum(capacitance * (np.interp(release[0], t, wave(net)) - np.interp(times["hold"], t, wave(net)))
                 for capacitance, net in ((C1, "vcap"), (C2, "vc"), (C3, "vtune")))
    up_pulses = bench.crossings(t, wave("up"), vdd / 2, "rise")
    dn_pulses = bench.crossings(t, wave("dn"), vdd / 2, "rise")

    return {
        "vco_start_ns": vco_start * 1e9,
        "tank_amplitude_mv": amplitude * 1e3,
        "tank_phase_at_release_deg": tank_phase(t, tank, release[0]),
        "release_after_ref2x_ps": (release[0] - before[-1]) * 1e12,
        "release_edges_after_wake": int(np.count_nonzero((reference > times["wake"]) & (reference <= release[0]))),
        "first_fb_error_ps": first_error * 1e12,
        "first_fb_on_rising_comparison": int(from_rise),
        "compared_edge_less_8ns_ps": (nearest - before[-1] - bench.REF_PERIOD / 2) * 1e12,
        "release_to_fb_ns": (feedback[0] - release[0]) * 1e9,
        "pfd_pulses_before_release": int(np.count_nonzero(up_pulses < release_pfd[0])
                                         + np.count_nonzero(dn_pulses < release_pfd[0])),
        "pump_recovery_ns": recovery * 1e9,
        "pump_bias_ripple_mv": ripple * 1e3,
        "charge_hold_to_release_fc": charge * 1e15,
    }


def worst(figures):
    """Worst over the start phases: the first error farthest from zero, the latest and the
    earliest, and the longest oscillator start and pump recovery."""
    if not figures:
        raise bench.MeasureError("no phase to take the worst of")
    errors = np.array([figure["first_fb_error_ps"] for figure in figures], dtype=float)
    if not np.all(np.isfinite(errors)):
        raise bench.MeasureError("a first error is not finite")
    return {
        "first_fb_error_ps": bench.farthest(errors, 0.0),
        "first_fb_error_max_ps": float(errors.max()),
        "first_fb_error_min_ps": float(errors.min()),
        "first_fb_error_mean_ps": float(errors.mean()),
        "first_fb_error_spread_ps": float(np.ptp(errors)),
        "vco_start_ns": max(figure["vco_start_ns"] for figure in figures),
        "pump_recovery_ns": max(figure["pump_recovery_ns"] for figure in figures),
    }


def wait_failures(figures, waits):
    """What outlasted the logic's waits in one run."""
    vco_wait = waits["WAKE_WAIT_CYCLES"] * CYCLE * 1e9
    pump_wait = waits["PUMP_SETTLE_CYCLES"] * CYCLE * 1e9
    failures = []
    if not figures["vco_start_ns"] <= vco_wait:
        failures.append(f"the oscillator starts in {figures['vco_start_ns']:.1f} ns, after the logic's "
                        f"{vco_wait:.0f} ns wait")
    if not figures["pump_recovery_ns"] <= pump_wait:
        failures.append(f"the pump bias settles to {PUMP_TOLERANCE * 1e3:.0f} mV in {figures['pump_recovery_ns']:.1f} ns, "
                        f"after the logic's {pump_wait:.0f} ns wait")
    return failures


# runs

def run_phases(env, band, vlock, times, stop, step, ports, code, duty, label):
    """One run a start phase, in parallel, each in its own folder."""
    jobs = [(env["dir"] / f"{label}_phase{index}",
             wake_deck(env, band, vlock, times, stop, step, ports, code, kick, duty))
            for index, kick in enumerate(KICKS)]
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        return list(pool.map(lambda job: bench.timed_run(*job), jobs))


def report(prefix, code, results, ports, vdd, times, waits):
    """Print the figures of each phase and the worst over phases; return the errors and failures."""
    phases = [kick_phase(*kick) for kick in KICKS]
    figures = [phase_figures(data, ports, vdd, times) for data, _ in results]
    for phase, figure, (_, cpu) in zip(phases, figures, results):
        for name, value in figure.items():
            print(f"{prefix}phase{phase:.0f}_{name} = {value:.1f}" if isinstance(value, float)
                  else f"{prefix}phase{phase:.0f}_{name} = {value}")
        print(f"{prefix}phase{phase:.0f}_cpu_min = {cpu / 60:.1f}")

    errors = np.array([figure["first_fb_error_ps"] for figure in figures])
    tank = [figure["tank_phase_at_release_deg"] for figure in figures]
    print(f"{prefix}release_code = {code}")
    for name, value in worst(figures).items():
        print(f"{prefix}{name} = {value:.1f}")
    print(f"{prefix}tank_phase_widest_gap_deg = {widest_gap(tank):.0f}")
    print(f"{prefix}cpu_min = {sum(cpu for _, cpu in results) / 60:.1f}")

    failures = [f"phase {phase:.0f}: {failure}" for phase, figure in zip(phases, figures)
                for failure in wait_failures(figure, waits)]
    # the restarted tank must take the whole cycle, or the spread of first errors is understated
    if widest_gap(tank) > 180:
        failures.append(f"the tank phases at the release leave {widest_gap(tank):.0f} degrees uncovered")
    return phases, errors, failures


def start_code(coded):
    """Code of the first set of runs: 1 unless WAKE_START_CODE names the code expected at the corner,
    which saves the second set where the calibration keeps it."""
    text = os.environ.get("WAKE_START_CODE", str(RUN_CODE))
    if not re.fullmatch(r"[0-7]", text):
        raise bench.BenchError(f"WAKE_START_CODE = {text!r} is not a code from 0 to 7")
    if int(text) != RUN_CODE and not coded:
        raise bench.BenchError(f"the pll has no release code ports, so code {text} cannot be run")
    return int(text)


def main():
    env = bench.corner()
    if not os.environ.get("SIGNOFF_CORNER"):
        raise bench.BenchError("SIGNOFF_CORNER is not set; run through signoff")
    vdd = env["vdd"]
    step = bench.LOOP_STEP
    waits = logic_waits()
    times = sequence(waits, bench.REF_DELAY + EN_EDGE * CYCLE + OUTPUT_DELAY)
    # the release lands on the second or third ref2x edge after wake, then 8.1 to 8.7 ns to fb
    stop = times["wake"] + 2 * CYCLE + AFTER_FIRST
    ports = pll_ports()
    coded = {"rel0", "rel1", "rel2"} <= set(ports)
    first = start_code(coded)

    # a wake comes after cal_done, so the reference path carries its trimmed duty code; untrimmed,
    # successive ref2x periods alternate and the first comparison moves by the difference
    bench.WORKERS = 1
    with ThreadPoolExecutor(max_workers=2) as pool:
        locking = pool.submit(bench.find_lock, env, env["dir"], step)
        trimming = pool.submit(bench.trim_code, env, env["dir"] / "trim")
        band, vlock, kvco = locking.result()
        duty, _ = trimming.result()
    print(f"band = {band}")
    print(f"lock_vtune_v = {vlock:.4f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"duty_code = {duty}")
    print(f"vco_wait_ns = {waits['WAKE_WAIT_CYCLES'] * CYCLE * 1e9:.0f}")
    print(f"pump_wait_ns = {waits['PUMP_SETTLE_CYCLES'] * CYCLE * 1e9:.0f}")

    results = run_phases(env, band, vlock, times, stop, step, ports, first, duty, f"code{first}")
    phases, errors, failures = report("", first, results, ports, vdd, times, waits)
    code = calibrated_code(errors, first)
    print(f"calibrated_code = {code}")

    if not coded:
        print("calibrated run: none, the pll has no release code ports")
    elif code != first:
        results = run_phases(env, band, vlock, times, stop, step, ports, code, duty, f"code{code}")
        phases, errors, more = report("cal_", code, results, ports, vdd, times, waits)
        failures += more
    else:
        print("calibrated run: the release code run")

    if failures:
        raise bench.BenchError("; ".join(failures))


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, bench.MeasureError) as error:
        print(f"wake bench failed: {error}", file=sys.stderr)
        sys.exit(1)
