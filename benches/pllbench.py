"""Decks, runs, waveforms and measurements shared by the benches."""

import fcntl
import os
import re
import resource
import subprocess
import time
from contextlib import contextmanager, nullcontext
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np


class BenchError(RuntimeError):
    pass


class MeasureError(ValueError):
    pass


# waveforms and edges

def read_raw(path):
    """Real vectors of a binary ngspice raw file, by lower-case name."""
    with open(path, "rb") as stream:
        data = stream.read()
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise MeasureError(f"{path}: not a binary raw file")
    header = data[:marker].decode("ascii", "replace").splitlines()
    fields = {}
    names = []
    for number, line in enumerate(header):
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
        if key.strip().lower() == "variables":
            names = [row.split()[1].lower() for row in header[number + 1:] if row.strip()]
    if "complex" in fields.get("flags", ""):
        raise MeasureError(f"{path}: complex data is not read")
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError) as error:
        raise MeasureError(f"{path}: header without sizes") from error
    if len(names) != count:
        raise MeasureError(f"{path}: {len(names)} names for {count} variables")
    body = np.frombuffer(data, dtype="<f8", offset=marker + len(b"Binary:\n"))
    if body.size < count * points:
        raise MeasureError(f"{path}: {body.size // max(count, 1)} of {points} points")
    table = body[:count * points].reshape(points, count)
    return {name: table[:, index].copy() for index, name in enumerate(names)}


def _check(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or t.size < 2:
        raise MeasureError("time and value must be equal 1-D arrays of two points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasureError("waveform holds NaN or infinity")
    if np.any(np.diff(t) <= 0):
        raise MeasureError("time does not rise")
    return t, v


def crossings(t, v, level=0.0, edge="rise"):
    """Times at which v crosses level, linearly interpolated."""
    t, v = _check(t, v)
    above = v > level
    if edge == "rise":
        index = np.nonzero(~above[:-1] & above[1:])[0]
    elif edge == "fall":
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    else:
        raise MeasureError(f"edge must be rise or fall, not {edge!r}")
    v0, v1 = v[index], v[index + 1]
    return t[index] + (level - v0) / (v1 - v0) * (t[index + 1] - t[index])


def nearest_edges(reference, feedback):
    """Feedback edges among the reference edges, each with its nearest reference edge."""
    reference = np.asarray(reference, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if reference.size < 2 or feedback.size < 1:
        raise MeasureError("too few edges to compare")
    if np.any(np.diff(reference) <= 0) or np.any(np.diff(feedback) <= 0):
        raise MeasureError("edges are not in time order")
    inside = feedback[(feedback >= reference[0] - 0.5 * (reference[1] - reference[0]))
                      & (feedback <= reference[-1] + 0.5 * (reference[-1] - reference[-2]))]
    if inside.size == 0:
        raise MeasureError("no feedback edge falls among the reference edges")
    after = np.clip(np.searchsorted(reference, inside), 1, reference.size - 1)
    before = after - 1
    nearest = np.where(inside - reference[before] <= reference[after] - inside,
                       reference[before], reference[after])
    return inside, nearest


def phase_errors(reference, feedback):
    """Feedback edge minus the nearest reference edge, one value for each feedback edge.

    A positive error means the feedback edge is late.  Feedback edges outside the span of
    the reference edges are dropped.
    """
    inside, nearest = nearest_edges(reference, feedback)
    return inside - nearest


def pair_means(errors):
    """Means of consecutive error pairs, so the alternation of a duty error cancels."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < 2 or not np.all(np.isfinite(errors)):
        raise MeasureError("pair means need two finite errors or more")
    whole = errors[: errors.size // 2 * 2]
    return whole.reshape(-1, 2).mean(axis=1)


def drift(errors, pairs=8):
    """Peak-to-peak of the last pair means."""
    means = pair_means(errors)
    if means.size < pairs:
        raise MeasureError(f"drift needs {pairs} pairs, found {means.size}")
    last = means[-pairs:]
    return float(last.max() - last.min())


def final_error(errors, count=16):
    """Largest error magnitude over the last comparisons."""
    errors = np.asarray(errors, dtype=float)
    if errors.size < count or not np.all(np.isfinite(errors)):
        raise MeasureError(f"final error needs {count} finite errors, found {errors.size}")
    return float(np.max(np.abs(errors[-count:])))


def edge_frequency(edges):
    """Mean frequency of a run of same-direction edges."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < 2 or np.any(np.diff(edges) <= 0):
        raise MeasureError("frequency needs two edges or more in time order")
    return (edges.size - 1) / (edges[-1] - edges[0])


def divide_ratio(fast, slow):
    """Fast edges counted in each period of the slow clock, over the slow clock's span."""
    fast = np.asarray(fast, dtype=float)
    slow = np.asarray(slow, dtype=float)
    if slow.size < 2 or np.any(np.diff(slow) <= 0):
        raise MeasureError("divide ratio needs two slow edges or more in time order")
    if fast.size == 0 or fast[0] > slow[0] or fast[-1] < slow[-1]:
        raise MeasureError("the fast edges do not cover the slow span")
    count = np.count_nonzero((fast >= slow[0]) & (fast < slow[-1]))
    return count / (slow.size - 1)


def farthest(values, target):
    """The value farthest from target."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError("no finite values to pick from")
    return float(values[np.argmax(np.abs(values - target))])


def right_sign(early_error, late_error, early_move, late_move):
    """1 when an early feedback edge lowers vtune and a late one raises it, and the plants were as named."""
    figures = np.array([early_error, late_error, early_move, late_move], dtype=float)
    if not np.all(np.isfinite(figures)):
        raise MeasureError("sign check needs four finite figures")
    return int(early_error < 0 < late_error and early_move < 0 < late_move)


def pump_moves(data, vdd, release, planted, held, window):
    """The first rising edge of the planted pfd input after the pfd release, and the moves of vc
    and vtune over window from it, in a run where the held input does not rise after the release."""
    names = ("time", planted, held, "v(xpll.vc)", "v(xpll.vtune)")
    missing = [name for name in names if name not in data]
    if missing:
        raise MeasureError(f"the record lacks {', '.join(missing)}")
    t = data["time"]
    edges = crossings(t, data[planted], vdd / 2, "rise")
    edges = edges[edges > release]
    if edges.size == 0:
        raise MeasureError(f"{planted} does not rise after the pfd release")
    if np.any(crossings(t, data[held], vdd / 2, "rise") > release):
        raise MeasureError(f"{held} rises after the pfd release")
    start = edges[0]
    if t[-1] < start + window:
        raise MeasureError(f"the record ends {(start + window - t[-1]) * 1e12:.0f} ps before the window does")
    moves = []
    for node in ("v(xpll.vc)", "v(xpll.vtune)"):
        t, v = _check(data["time"], data[node])
        moves.append(float(np.interp(start + window, t, v) - np.interp(start, t, v)))
    return float(start), tuple(moves)


def pump_sign(lead_moves, lag_moves, floor):
    """1 when a leading reference raises vc and vtune and a lagging one lowers them, each by more
    than floor."""
    moves = np.array([*lead_moves, *lag_moves], dtype=float)
    if moves.shape != (4,) or not np.all(np.isfinite(moves)):
        raise MeasureError("pump sign needs two finite moves for each run")
    return int(np.all(moves[:2] > floor) and np.all(moves[2:] < -floor))


# oscillator figures

def oscillation_frequency(t, v, t_from, min_cycles=4):
    """Mean frequency from the rising zero crossings after t_from."""
    t, v = _check(t, v)
    keep = t >= t_from
    if np.count_nonzero(keep) < 2:
        raise ValueError("no samples after t_from")
    edges = crossings(t[keep], v[keep], 0.0)
    if edges.size < min_cycles + 1:
        raise ValueError(f"only {edges.size} rising crossings, need {min_cycles + 1}")
    period = np.diff(edges)
    if np.max(period) > 1.5 * np.min(period):
        raise ValueError("crossings are not periodic")
    return edge_frequency(edges)


def mean_over(t, v, t_from):
    """Time average of v after t_from (trapezoidal, for uneven steps)."""
    t, v = _check(t, v)
    keep = t >= t_from
    if np.count_nonzero(keep) < 2:
        raise ValueError("no samples after t_from")
    tk, vk = t[keep], v[keep]
    return float(np.sum(0.5 * (vk[1:] + vk[:-1]) * np.diff(tk)) / (tk[-1] - tk[0]))


def _finite(values, name):
    a = np.asarray(values, dtype=float)
    if a.size == 0:
        raise ValueError(f"{name} is empty")
    if not np.all(np.isfinite(a)):
        raise ValueError(f"{name} holds nan or inf")
    return a


def overlaps(f_bottom, f_top):
    """Overlap of each band with the next, in % of the lower band's span."""
    lo = _finite(f_bottom, "f_bottom")
    hi = _finite(f_top, "f_top")
    if lo.shape != hi.shape or lo.ndim != 1 or lo.size < 2:
        raise ValueError("need two or more bands with both ends")
    span = hi[:-1] - lo[:-1]
    if np.any(span <= 0):
        raise ValueError("a band does not rise with vtune")
    return (hi[:-1] - lo[1:]) / span * 100.0


def worst_stress(devices):
    """Largest |vgs| or |vgd|; devices maps a name to (vd, vg, vs) arrays."""
    if not devices:
        raise ValueError("no devices")
    worst, where = -1.0, None
    for name, (vd, vg, vs) in devices.items():
        vd = _finite(vd, name)
        vg = _finite(vg, name)
        vs = _finite(vs, name)
        if not (vd.shape == vg.shape == vs.shape):
            raise ValueError(f"{name} has terminals of unequal length")
        peak = float(max(np.max(np.abs(vg - vs)), np.max(np.abs(vg - vd))))
        if peak > worst:
            worst, where = peak, name
    return worst, where


def kvco(v_points, f_points, v_lo, v_hi):
    """Slope between v_lo and v_hi of the parabola through three (v, f) points."""
    v = _finite(v_points, "v_points")
    f = _finite(f_points, "f_points")
    if v.shape != (3,) or f.shape != (3,):
        raise ValueError("need exactly three points")
    if len(set(v.tolist())) != 3:
        raise ValueError("control voltages must differ")
    if not v_hi > v_lo:
        raise ValueError("v_hi must exceed v_lo")
    coeff = np.polyfit(v, f, 2)
    return float((np.polyval(coeff, v_hi) - np.polyval(coeff, v_lo)) / (v_hi - v_lo))


def oscillator_fit(v_points, f_points, v0):
    """Frequency, gain and curvature at v0 of the parabola through three (v, f) points, so that
    f(v) = f0 + kvco (v - v0) + kcurve (v - v0)^2. v0 must lie within the points' span."""
    v = _finite(v_points, "v_points")
    f = _finite(f_points, "f_points")
    if v.shape != (3,) or f.shape != (3,):
        raise ValueError("need exactly three points")
    if np.min(np.abs(np.diff(np.sort(v)))) < 1e-3:
        raise ValueError("control voltages must differ by 1 mV or more")
    if not np.isfinite(v0) or not v.min() <= v0 <= v.max():
        raise ValueError(f"v0 = {v0} lies outside the points")
    kcurve, kvco, f0 = np.polyfit(v - v0, f, 2)
    if kvco <= 0:
        raise ValueError("frequency does not rise with vtune at v0")
    return {"f0": float(f0), "kvco": float(kvco), "kcurve": float(kcurve)}


def lock_voltage(v_points, f_points, f_target):
    """Control voltage giving f_target, linear between points; None if out of range."""
    v = _finite(v_points, "v_points")
    f = _finite(f_points, "f_points")
    if v.shape != f.shape or v.size < 2:
        raise ValueError("need two or more points of equal count")
    order = np.argsort(v)
    v, f = v[order], f[order]
    if np.any(np.diff(f) <= 0):
        raise ValueError("frequency does not rise with vtune")
    if f_target < f[0] or f_target > f[-1]:
        return None
    return float(np.interp(f_target, f, v))


def lock_step_max(lock_voltages):
    """Largest change of lock voltage between adjacent bands that both lock."""
    steps = [abs(b - a) for a, b in zip(lock_voltages[:-1], lock_voltages[1:])
             if a is not None and b is not None]
    if not steps:
        raise ValueError("no two adjacent bands reach the target")
    steps = _finite(steps, "lock steps")
    return float(np.max(steps))


def tuning_margin(f_low, f_high, low_limit=3.92e9, high_limit=4.08e9):
    """Smaller of the two margins by which the bands span the required range (Hz)."""
    margins = _finite([low_limit - f_low, f_high - high_limit], "band ends")
    return float(min(margins))


# oscillator decks

BANDS = range(16)
STRESS_BANDS = (0, 15)
F_LOCK = 4.0e9
T_STOP = 6e-9
T_MEASURE = 3e-9
T_STEP = 4e-12

PORTS = ["outp", "outn", "vtune", "band0", "band1", "band2", "band3",
         "en", "ibias_vco", "vpreset", "vdd", "0"]

VCO_DECK = """vco_tune band {band} vtune {vtune:.4f}
.include {header}
.include {netlist}

xvco {ports} vco
xcoil outp outn vdd 0 coil

* loads: divider with its converter, and the output buffer into 300 ff
xdiv2 outp outn en en en ibias_cml0 q2p q2n vdd 0 div2_cml
xc2c q2p q2n en ibias_cml1 clk2g vdd 0 cml2cmos
cclk2g clk2g 0 10f
xbuf outp outn en ibias_cml2 clk_outp clk_outn vdd 0 cmlbuf
cbufp clk_outp 0 300f
cbufn clk_outn 0 300f
* wire
cwp outp 0 20f
cwn outn 0 20f

xbias en ibias_cp ibias_vco ibias_cml0 ibias_cml1 ibias_cml2 vpreset vwin_lo vwin_hi vdd 0 bias
cpump ibias_cp 0 1f
vsup vdd 0 {{vdd}}
ven en 0 {{vdd}}
vctl vtune 0 {vtune:.6f}
{bands}

* kick start
.ic v(outp)={{vdd+0.05}} v(outn)={{vdd-0.05}}

.tran {step} {stop} 0 {step}

.control
set wr_singlescale
set wr_vecnames
run
wrdata wave.txt v(outp)-v(outn) i(vsup){probes}
.endc
.end
"""


def vco_devices(netlist):
    """Thin-oxide MOS in the vco subcircuit as name -> (d, g, s) bench nets."""
    text = Path(netlist).read_text().lower()
    text = re.sub(r"\n\+", " ", text)
    body = re.search(r"^\.subckt\s+vco\s+(.*?)$(.*?)^\.ends", text, re.M | re.S)
    if not body:
        raise BenchError("no vco subcircuit in the netlist")
    ports = body.group(1).split()
    ports = [p for p in ports if "=" not in p]
    if len(ports) != len(PORTS):
        raise BenchError("vco port count differs from the bench")
    outer = dict(zip(ports, PORTS))
    devices = {}
    for line in body.group(2).splitlines():
        words = line.split()
        if len(words) < 6 or not words[0].startswith("x"):
            continue
        if words[5] not in ("sg13_lv_nmos", "sg13_lv_pmos"):
            continue
        nets = [outer.get(n, f"xvco.{n}") for n in words[1:4]]
        devices[words[0]] = tuple(nets)
    if not devices:
        raise BenchError("no thin-oxide devices found in the vco")
    return devices


def net_vector(net):
    return None if net == "0" else f"v({net})"


def write_vco_deck(folder, band, vtune, header, netlist, probes, step=T_STEP):
    folder.mkdir(parents=True, exist_ok=True)
    bits = "\n".join(f"vband{i} band{i} 0 {{{(band >> i) & 1}*vdd}}" for i in range(4))
    extra = "".join(f" {net_vector(n)}" for n in probes)
    deck = VCO_DECK.format(band=band, vtune=vtune, header=header, netlist=netlist,
                       ports=" ".join(PORTS), bands=bits, step=f"{step:.3g}",
                       stop=f"{T_STOP:.3g}", probes=extra)
    (folder / "deck.sp").write_text(deck)


def children_cpu():
    """User and system time of the finished ngspice runs of this bench, in seconds."""
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


SLOTS = Path(__file__).resolve().parents[1] / "build" / "ngspice_slots"
SLOT_POLL = 0.5


def slot_count():
    """ngspice runs at once over every bench of a sign-off run: one core each, less the core kept
    for the whole transistor loop, which takes no slot so that short runs never queue it."""
    text = os.environ.get("NGSPICE_SLOTS")
    if text is None:
        return max(1, len(os.sched_getaffinity(0)) - 1)
    if not text.isdigit() or int(text) < 1:
        raise BenchError(f"NGSPICE_SLOTS = {text!r} is not a count of one or more")
    return int(text)


@contextmanager
def core_slot(folder=SLOTS):
    """Hold one of slot_count() file locks in folder, shared by every bench process, while a run lasts."""
    folder.mkdir(parents=True, exist_ok=True)
    while True:
        for index in range(slot_count()):
            handle = open(folder / f"slot{index}", "a")
            try:
                fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                handle.close()
                continue
            try:
                yield index
            finally:
                fcntl.flock(handle, fcntl.LOCK_UN)
                handle.close()
            return
        time.sleep(SLOT_POLL)


def run_deck(folder, own_core=False):
    """Run folder/deck.sp and return the CPU seconds of its ngspice process."""
    with open(folder / "run.log", "w") as log, (nullcontext() if own_core else core_slot()):
        process = subprocess.Popen(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                                   stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(process.pid, 0)
    # wait4 reaps the process, so Popen never sees its status
    process.returncode = os.waitstatus_to_exitcode(status)
    text = (folder / "run.log").read_text()
    if process.returncode != 0:
        raise BenchError(f"ngspice exited with {process.returncode} in {folder}")
    bad = [line for line in text.splitlines()
           if re.match(r"\s*(error|fatal)", line, re.I) or "timestep too small" in line.lower()]
    if bad:
        raise BenchError(f"ngspice reported '{bad[0].strip()}' in {folder}")
    return usage.ru_utime + usage.ru_stime


def read_wave(folder, stop=T_STOP):
    path = folder / "wave.txt"
    if not path.exists():
        raise BenchError(f"no waveform in {folder}")
    with open(path) as f:
        names = f.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 10 or data.shape[1] != len(names):
        raise BenchError(f"waveform in {folder} is garbled")
    if data[-1, 0] < 0.999 * stop:
        raise BenchError(f"run in {folder} stopped at {data[-1, 0]:.3g} s")
    return {name: data[:, k] for k, name in enumerate(names)}


def column(wave, vector):
    key = vector.replace(" ", "")
    for name, values in wave.items():
        if name.replace(" ", "") == key:
            return values
    raise BenchError(f"vector {vector} missing from the waveform")


# loop decks

ROOT = Path(__file__).resolve().parents[1]
# two ngspice runs at a time in each bench, so that signoff run -j 4 keeps to eight cores
WORKERS = 2
REF_PERIOD = 16e-9
REF_DELAY = 2e-9
VCO_TARGET = 4.0e9
LOOP_STEP = 10e-12
# first comparison of the whole transistor loop, just above the 1000 ps that the start row asks
LOOP_START_ERROR = 1.03e-9
# divider release to the first fb edge, about 8.2 ns at tt and 8.7 ns at ss; the aim run measures it
AIM_DELAY = 8.4e-9
# reference edges recorded before the aim run's plan, as in the timing run
AIM_EDGES_STOP = 34e-9


def corner():
    try:
        return {
            "header": os.environ["SIGNOFF_HEADER"],
            "netlist": os.environ["SIGNOFF_NETLIST"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "dir": Path(os.environ["SIGNOFF_DIR"]),
        }
    except KeyError as missing:
        raise BenchError(f"{missing} is not set; run through signoff") from missing


def bits(prefix, value, width):
    return {f"{prefix}{bit}": (value >> bit) & 1 for bit in range(width)}


def deck(env, title, stop, step, band, vtune, *, release_div=None, release_pfd=None,
         enable=True, hold=False, icp=2, duty=0, save=(), behavioural=None, ref_delay=REF_DELAY):
    """One run of the top level with its controls, preset filter voltage and releases; ref_delay
    is the reference source's first rising edge."""
    vdd = env["vdd"]
    controls = {**bits("band", band, 4), **bits("icp", icp, 2), **bits("duty", duty, 8), **bits("rel", 1, 3),
                "bias_en": 1, "en": int(enable), "hold": int(hold), "preset": 0}
    lines = [title, f".include {env['header']}", f".include {env['netlist']}",
             f".include {ROOT / 'analog' / 'pll.sp'}", f".include {ROOT / 'benches' / 'pll_behavioural.sp'}",
             "vdd vdd 0 {vdd}"]

    # logic levels from the control block
    for name, level in controls.items():
        lines.append(f"v{name} {name} 0 {level * vdd}")

    # reference through 50 ohm, 100 ps edges
    lines.append(f"vref refsrc 0 pulse(0 {vdd} {ref_delay:.9g} 100p 100p {REF_PERIOD / 2 - 100e-12} {REF_PERIOD})")
    lines.append("rref refsrc ref_in 50")

    # resets from the sequencer, 50 ps edges through 200 ohm
    for name, release in (("rstb_div", release_div), ("rstb_pfd", release_pfd)):
        if release is None:
            lines.append(f"v{name} {name}_src 0 0")
        else:
            lines.append(f"v{name} {name}_src 0 pwl(0 0 {release} 0 {release + 50e-12} {vdd})")
        lines.append(f"r{name} {name}_src {name} 200")

    lines += [
        "xpll ref_in duty0 duty1 duty2 duty3 duty4 duty5 duty6 duty7 band0 band1 band2 band3",
        "+ icp0 icp1 bias_en en hold preset rstb_div rstb_pfd rel0 rel1 rel2 clk_outp clk_outn ref_clk vdd 0 "
        + ("pll" if behavioural is None else "pll_behavioural " + " ".join(f"{k}={v}" for k, v in behavioural.items())),
        "cload_p clk_outp 0 300f",
        "cload_n clk_outn 0 300f",
        "cload_ref ref_clk 0 20f",
        # preset filter, and a small imbalance to start the tank
        f".ic v(xpll.vc)={vtune} v(xpll.vcap)={vtune} v(xpll.vtune)={vtune}",
        f".ic v(xpll.outp)={vdd + 0.05} v(xpll.outn)={vdd - 0.05}" if behavioural is None
        else ".ic v(xpll.x)=-1 v(xpll.y)=0",
        ".control",
        "set filetype=binary",
        f"save {' '.join(save)}" if save else "save all",
        f"tran {step} {stop} 0 {step}",
        f"write run.raw {' '.join(save)}" if save else "write run.raw",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def spice_number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[tgkmunpf])?s?", text.strip().lower())
    if not match:
        raise BenchError(f"not a number: {text}")
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def transient_stop(text):
    """Stop time of a deck's one transient analysis, or None where it has none or several."""
    stops = re.findall(r"^\s*\.?tran\s+\S+\s+(\S+)", text, re.M | re.I)
    return spice_number(stops[0]) if len(stops) == 1 else None


def ended_on_breakpoint(text, log):
    """Whether a deck that sets a 'stop when' breakpoint was paused by it, as its log says."""
    return (re.search(r"^\s*stop\s+when\s", text, re.M | re.I) is not None
            and re.search(r"^\s*\d+\s*:\s*condition met: stop\s+when\s", log, re.M) is not None)


def timed_run(folder, text, own_core=False):
    """Run one deck in its own folder and return its waveforms and the run's CPU seconds. A deck
    with one transient analysis must reach its stop time, unless its own breakpoint paused it."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    cpu = run_deck(folder, own_core)
    data = read_raw(folder / "run.raw")
    stop = transient_stop(text)
    if "time" not in data and stop is not None:
        raise BenchError(f"run in {folder} wrote no time")
    if stop is not None and data["time"][-1] < 0.999 * stop:
        log = folder / "run.log"
        if not (log.exists() and ended_on_breakpoint(text, log.read_text())):
            raise BenchError(f"run in {folder} ended before its stop time {stop:.4g} s")
    return data, cpu


def run(folder, text, own_core=False):
    """Run one deck in its own folder and return its waveforms."""
    return timed_run(folder, text, own_core)[0]


def run_all(jobs, workers=None):
    """Run (folder, deck) pairs in a fixed pool, WORKERS wide unless workers is given; any failure
    fails the bench."""
    with ThreadPoolExecutor(max_workers=workers or WORKERS) as pool:
        return list(pool.map(lambda job: run(*job), jobs))


def rising(data, node, vdd):
    return crossings(data["time"], data[node], vdd / 2, "rise")


def band_search(frequency_at):
    """Highest band whose frequency at mid-range stays below the target, bit by bit from the top."""
    band = 0
    for bit in (8, 4, 2, 1):
        if frequency_at(band | bit) < VCO_TARGET:
            band |= bit
    return band


def nearest_band(frequency_at_mid):
    """Band as the logic leaves it: the binary search at mid-range, then the nearer to the target
    of the band found and the next. Returns the band and every mid-range frequency read, each
    band read once."""
    measured = {}

    def at_mid(band):
        if band not in measured:
            measured[band] = frequency_at_mid(band)
        return measured[band]

    band = band_search(at_mid)
    at_mid(band)
    if band < 15:
        at_mid(band + 1)
    return min(measured, key=lambda b: abs(measured[b] - VCO_TARGET)), measured


def oscillator_frequencies(header, netlist, workdir, points, step=T_STEP):
    """Differential frequency of the oscillator with its real loads at each (band, vtune),
    one folder a run."""
    folders = []
    for band, vtune in points:
        folder = Path(workdir) / f"vco_b{band:02d}_{vtune:.3f}"
        write_vco_deck(folder, band, vtune, header, netlist, [], step)
        folders.append(folder)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        list(pool.map(run_deck, folders))
    return [oscillation_frequency(wave["time"], column(wave, "v(outp)-v(outn)"), T_MEASURE)
            for wave in map(read_wave, folders)]


def find_lock(env, workdir, step):
    """Band and vtune that lock at 4.0 GHz, as band search and acquisition would leave them, and
    the gain there."""
    band, vtunes, curve = lock_curve(env, workdir, step)
    vlock = lock_voltage(vtunes, curve, VCO_TARGET)
    return band, vlock, kvco(vtunes, curve, vlock - 0.02, vlock + 0.02)


def lock_curve(env, workdir, step):
    """Band of the lock and three (vtune, frequency) points around its lock voltage.

    The oscillator runs with its real loads at the loop's own time step, so the lock point
    carries the same integration error as the loop run.
    """
    vdd = env["vdd"]
    mid = vdd / 2

    def frequencies(points):
        return oscillator_frequencies(env["header"], env["netlist"], workdir, points, step)

    band, measured = nearest_band(lambda b: frequencies([(b, mid)])[0])
    known = {round(mid, 6): measured[band]}

    def along(vtunes):
        missing = [v for v in vtunes if round(v, 6) not in known]
        for v, f in zip(missing, frequencies([(band, v) for v in missing])):
            known[round(v, 6)] = f
        return [known[round(v, 6)] for v in vtunes]

    bracket = lock_bracket(along, mid)
    if bracket is None:
        raise BenchError(f"band {band} does not reach 4.0 GHz within 0.2 V of mid-range")
    vtunes, curve = bracket
    return band, vtunes, curve


def lock_bracket(frequencies_at, mid, spacing=0.1, reach=2):
    """Three control voltages a spacing apart whose frequencies span the target: first around
    mid-range, then moved one spacing toward the target, until the lock point lies at most
    reach spacings from mid-range. None if it lies farther."""
    centre = mid
    for _ in range(reach):
        vtunes = (centre - spacing, centre, centre + spacing)
        curve = frequencies_at(vtunes)
        if curve[0] <= VCO_TARGET <= curve[2]:
            return vtunes, curve
        centre += spacing if VCO_TARGET > curve[2] else -spacing
    return None


def comparisons(data, vdd, ref_delay=REF_DELAY):
    """Phase errors of every comparison, and the same trimmed to whole rising-falling pairs;
    ref_delay is the reference source's first rising edge."""
    reference = rising(data, "v(xpll.ref2x)", vdd)
    feedback = rising(data, "v(xpll.fb)", vdd)
    inside, nearest = nearest_edges(reference, feedback)
    errors = inside - nearest
    from_rise = ((nearest - ref_delay) % REF_PERIOD) < REF_PERIOD / 2
    start = int(np.argmax(from_rise))
    stop = errors.size if not from_rise[-1] else errors.size - 1
    return errors, errors[start:stop]


def supply_power(data, vdd, window):
    current = data.get("i(vdd)", data.get("vdd#branch"))
    if current is None:
        raise BenchError("supply current was not saved")
    t = data["time"]
    start = t[-1] - window
    return -vdd * mean_over(t, current, start)


def timing(env, workdir, band, vlock, step, behavioural=None, duty=0, stop=34e-9):
    """Reference edges and the delay from divider release to the first feedback edge."""
    release = 12e-9
    text = deck(env, "timing", stop, step, band, vlock, release_div=release, duty=duty,
                save=["v(xpll.ref2x)", "v(xpll.fb)"], behavioural=behavioural)
    data = run(workdir / "timing", text)
    reference = rising(data, "v(xpll.ref2x)", env["vdd"])
    feedback = rising(data, "v(xpll.fb)", env["vdd"])
    if feedback.size == 0:
        raise BenchError("no feedback edge after the divider release")
    return reference, feedback[0] - release


def reference_path(env, title, high, code, inputs, loads, saved, tran):
    """refbuf_trim and doubler from the pulse source, with the pfd held in reset as their load.
    high is the source's high time as written, inputs and loads are extra lines at the input
    and after the doubler, saved the vectors written, tran the transient's arguments."""
    vdd = env["vdd"]
    lines = [title, f".include {env['header']}", f".include {env['netlist']}",
             "vdd vdd 0 {vdd}",
             f"vref refsrc 0 pulse(0 {vdd} {REF_DELAY} 100p 100p {high} {REF_PERIOD})",
             "rref refsrc ref_in 50"] + inputs
    for name, level in bits("duty", code, 8).items():
        lines.append(f"v{name} {name} 0 {level * vdd}")
    lines += [
        "xref ref_in duty0 duty1 duty2 duty3 duty4 duty5 duty6 duty7 ref_t ref_clk vdd 0 refbuf_trim",
        "xdbl ref_t ref2x vdd 0 doubler",
        "xpfd ref2x 0 0 up upb dn dnb vdd 0 pfd",
        "cload_ref ref_clk 0 20f",
    ] + loads + [
        ".control",
        "set filetype=binary",
        f"save {saved}",
        f"tran {tran}",
        f"write run.raw {saved}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def reference_deck(env, stop, step, duty=0):
    """The loop deck's reference path alone, with the pfd held in reset and the loop's loads."""
    # wires and sampler inputs as in the pll subcircuit
    loads = ["cw_ref2x ref2x 0 10f", "cin_ref2x ref2x 0 6f", "cin_ref_t ref_t 0 2f",
             "cw_up up 0 5f", "cw_dn dn 0 5f", "cin_dn dn 0 1f"]
    return reference_path(env, "reference path", f"{REF_PERIOD / 2 - 100e-12}", duty, [], loads,
                          "v(ref2x)", f"{step} {stop} 0 {step}")


def reference_edges(env, workdir, stop, step, duty=0):
    """Rising ref2x edges before stop, from the reference path alone."""
    data = run(Path(workdir) / "reference", reference_deck(env, stop, step, duty))
    if data["time"][-1] < stop - 1e-12:
        raise BenchError("the reference run ended early")
    return rising(data, "v(ref2x)", env["vdd"])


# duty trim on the reference path

# the second reference period is read, and its edges reach the doubler up to 8 ns after the
# source's, later still with the trim at full scale
TRIM_TAIL = 10e-9
# readings of the secant search before it falls back to halving the bracket
TRIM_GUESSES = 4


def trim_deck(env, duty, code, title="trim"):
    """refbuf_trim and doubler alone, loaded by the pfd held in reset."""
    high = duty * REF_PERIOD - 100e-12
    stop = REF_DELAY + (1 + duty) * REF_PERIOD + TRIM_TAIL
    return reference_path(env, f"{title} duty {duty:.3f} code {code}", f"{high:.4g}", code,
                          ["cpad ref_in 0 100f"], ["cw_ref2x ref2x 0 10f"], "v(ref_t) v(ref2x)",
                          f"10p {stop:.4g} 0 10p")


def duty_difference(data, vdd):
    """Spacing of the falling comparison of the second reference period after its rising one,
    less half a reference period.

    Negative means the rising comparisons come early against a loop locked on the mean phase,
    which is a short high time of the trimmed reference.
    """
    t = data["time"]
    rises = crossings(t, data["v(ref_t)"], vdd / 2, "rise")
    doubled = crossings(t, data["v(ref2x)"], vdd / 2, "rise")
    rises = rises[rises > REF_DELAY + 0.75 * REF_PERIOD]
    if rises.size < 1:
        raise MeasureError("no trimmed reference edge in the second period")
    after = doubled[doubled > rises[0]]
    if after.size < 2:
        raise MeasureError("too few ref2x edges after the second period's rising edge")
    return float(after[1] - after[0] - REF_PERIOD / 2)


def trim_sign(difference):
    """duty7 from the first reading: rising comparisons early (short high time) need duty7 = 0."""
    if not np.isfinite(difference):
        raise MeasureError("duty difference is not finite")
    return 0 if difference < 0 else 1


def monotonic(values):
    steps = np.diff(values)
    return bool(np.all(steps >= 0) or np.all(steps <= 0))


def trim_search(measure_code):
    """The code the logic's SAR reaches: the sign from the first reading, then the largest
    magnitude whose reading keeps that sign.

    A secant on the readings brackets that magnitude in about four runs against the SAR's
    nine. The two agree wherever the difference rises or falls steadily with the magnitude. A
    trim that folds back crosses zero twice, and the two may then end on different crossings,
    so the SAR itself is run, on the same readings, where the search's own readings fold back.
    measure_code maps a code to the duty difference; the result is the code and every reading,
    the final code's included.
    """
    readings = {0: measure_code(0)}
    sign = trim_sign(readings[0])
    base = sign << 7

    def code_of(magnitude):
        return base | magnitude if magnitude else 0

    def reading(magnitude):
        code = code_of(magnitude)
        if code not in readings:
            readings[code] = measure_code(code)
        return readings[code]

    def keeps(magnitude):
        return trim_sign(reading(magnitude)) == sign

    # secant bracket: low keeps the sign, high has lost it or lies beyond full scale
    low, high, guesses = 0, 128, 0
    while high - low > 1:
        if guesses >= TRIM_GUESSES:
            trial = (low + high) // 2
        elif high == 128:
            known = sorted(m for m in range(low + 1) if code_of(m) in readings)
            if len(known) < 2:
                trial = low + 1
            else:
                m1, m2 = known[-2:]
                slope = (reading(m2) - reading(m1)) / (m2 - m1)
                aim = m2 - reading(m2) / slope if slope and reading(m2) * slope < 0 else 127
                trial = int(np.floor(aim))
        else:
            aim = low + reading(low) * (high - low) / (reading(low) - reading(high))
            trial = int(np.floor(aim))
        trial = min(max(trial, low + 1), high - 1)
        guesses += 1
        if keeps(trial):
            low = trial
        else:
            high = trial

    magnitudes = sorted(m for m in range(128) if code_of(m) in readings)
    if not monotonic([reading(m) for m in magnitudes]):
        low = 0
        for bit in range(6, -1, -1):
            if keeps(low | (1 << bit)):
                low |= 1 << bit

    code = base | low
    if code not in readings:
        readings[code] = measure_code(code)
    return code, readings


def one_step_code(readings):
    """The code one trim step from zero with the sign of the first reading."""
    return (trim_sign(readings[0]) << 7) | 1


def first_step_shrinks(readings):
    """1 when one trim step, with the sign of the first reading, shrinks the duty difference."""
    step = one_step_code(readings)
    if step not in readings:
        raise MeasureError("the code one step from zero was not read")
    return int(abs(readings[step]) < abs(readings[0]))


def duty_reading(env, workdir, duty, code):
    """Duty difference of the transistor reference path at one code, in its own run folder."""
    folder = Path(workdir) / f"trim_{duty:.3f}_{code:03d}"
    return duty_difference(run(folder, trim_deck(env, duty, code)), env["vdd"])


def trim_code(env, workdir, duty=0.5):
    """Trimmed duty code of the reference path at this corner and duty, with its readings."""
    return trim_search(lambda code: duty_reading(env, workdir, duty, code))


# whole loop from a preset band, vtune and duty code with a phase error

def aim_shift(data, vdd, release_div, release_pfd, start_error):
    """Move of the reference that puts the first fb edge of the aim run start_error after the
    ref2x edge it is compared with, the first after the pfd release."""
    reference = rising(data, "v(xpll.ref2x)", vdd)
    feedback = rising(data, "v(xpll.fb)", vdd)
    feedback = feedback[feedback > release_div]
    compared = reference[reference > release_pfd]
    if feedback.size == 0 or compared.size == 0:
        raise MeasureError("the aim run has no fb edge after the divider release or no ref2x edge after the pfd release")
    if feedback[0] < release_pfd:
        raise MeasureError("the first fb edge comes before the pfd release")
    shift = feedback[0] - compared[0] - start_error
    if abs(shift) > REF_PERIOD / 8:
        raise MeasureError(f"the first fb edge misses its aim by {shift * 1e12:.0f} ps")
    return float(shift)


def aimed_releases(env, workdir, band, vlock, step, duty, start_error):
    """Releases and reference delay that start the whole transistor loop start_error late.

    The divider's first fb edge waits for the oscillator's phase at its release, so a delay
    measured at another release time misses by up to a divided period. The loop deck itself is
    run up to that edge, and the reference then moves by the miss: before the pfd acts, the
    oscillator and dividers do not see the reference, so the fb edge stays where it was.
    """
    reference = reference_edges(env, workdir, AIM_EDGES_STOP, step, duty)
    if reference.size < 2:
        raise BenchError("too few ref2x edges before the releases")
    release_pfd = reference[-1] + 2e-9
    target = reference[-2] + REF_PERIOD + start_error
    release_div = target - AIM_DELAY
    text = deck(env, "aim", target + 2e-9, step, band, vlock, release_div=release_div, release_pfd=release_pfd,
                duty=duty, save=["v(xpll.ref2x)", "v(xpll.fb)"])
    shift = aim_shift(run(Path(workdir) / "aim", text), env["vdd"], release_div, release_pfd, start_error)
    return release_div, release_pfd + shift, REF_DELAY + shift


def loop_run(env, workdir, settle, *, start_error=1.15e-9, step=LOOP_STEP, duty=0, behavioural=None, lock=None):
    """Run the loop from start_error late and return its comparisons and figures.

    behavioural, when given, is the behavioural oscillator and dividers: their kvco (Hz/V), which
    locks at vdd/2, or the parameters of pll_behavioural, whose v0 is then the preset vtune. One
    timing run sets their releases. The
    transistor loop is aimed by a run of its own deck (aimed_releases). lock, when given, is the
    band, vtune and kvco that find_lock has already found.
    """
    vdd = env["vdd"]
    workdir = Path(workdir)
    if behavioural is None:
        band, vlock, kvco = lock if lock is not None else find_lock(env, workdir, step)
        model = None
        release_div, release_pfd, ref_delay = aimed_releases(env, workdir, band, vlock, step, duty, start_error)
    else:
        model = behavioural if isinstance(behavioural, dict) else {"f0": VCO_TARGET, "kvco": behavioural, "v0": vdd / 2}
        band, vlock, kvco = 0, model["v0"], model["kvco"]
        reference, delay = timing(env, workdir, band, vlock, step, model, duty)
        # the pfd leaves reset after the last ref2x edge of the timing run, and the dividers
        # so that the first fb edge lands late on the next one
        release_pfd = reference[-1] + 2e-9
        release_div = reference[-2] + REF_PERIOD + start_error - delay
        ref_delay = REF_DELAY
    stop = release_pfd - 2e-9 + settle
    text = deck(env, "loop", stop, step, band, vlock, release_div=release_div, release_pfd=release_pfd,
                duty=duty, save=["v(xpll.ref2x)", "v(xpll.fb)", "v(xpll.vtune)", "v(xpll.xcp.vbp)", "v(xpll.xcp.vrep)", "i(vdd)"], behavioural=model,
                ref_delay=ref_delay)
    # the whole transistor loop is the longest run of a sign-off, so it keeps a core of its own
    data = run(workdir / "loop", text, own_core=behavioural is None)
    errors, paired = comparisons(data, vdd, ref_delay)
    return {"band": band, "vlock": vlock, "kvco": kvco, "data": data, "errors": errors, "paired": paired,
            "release_pfd": release_pfd, "stop": stop,
            "power": supply_power(data, vdd, min(400e-9, stop - release_pfd))}


# reference lost in lock

def loss_reaction(data, vdd):
    """Times from the first missed ref2x edge to dn_late and hold, and the moves of vcap and vtune."""
    t = data["time"]
    reference = rising(data, "v(ref2x)", vdd)
    feedback = rising(data, "v(fb)", vdd)
    if reference.size < 2 or feedback.size < 2:
        raise MeasureError("too few edges")
    missed = reference[-1] + REF_PERIOD / 2
    late = rising(data, "v(dn_late)", vdd)
    hold = rising(data, "v(hold)", vdd)
    late = late[late > missed]
    hold = hold[hold > missed]
    if late.size == 0 or hold.size == 0:
        raise MeasureError("dn_late or hold never rose after the missed reference edge")
    before = np.interp(missed, t, data["v(vcap)"])
    vcap_move = data["v(vcap)"][-1] - before
    vtune_move = data["v(vtune)"][-1] - np.interp(missed, t, data["v(vtune)"])
    return late[0] - missed, hold[0] - missed, vcap_move, vtune_move


def aligned_feedback(data, vdd, release):
    """The pfd release 3 ns after the last ref2x edge before release, and the first fb edge on the
    mean phase of the ref2x edges that follow it."""
    if data["time"][-1] < release - 1e-12:
        raise MeasureError("the record ends before the release")
    reference = rising(data, "v(ref2x)", vdd)
    settled = reference[(reference > release - 2 * REF_PERIOD) & (reference < release)]
    if settled.size < 4:
        raise MeasureError("too few ref2x edges before the release")
    half = REF_PERIOD / 2
    mean = np.mean(settled - half * np.round((settled - settled[0]) / half))
    last = mean + half * np.round((settled[-1] - mean) / half)
    return last + 3e-9, last + half
