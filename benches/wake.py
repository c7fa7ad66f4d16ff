"""Wake from standby on transistors: oscillator start, pump restart and the realigned first comparison."""

import re
import sys
from pathlib import Path

import numpy as np

import pllbench as bench

EN_UP = 10e-9
HOLD_DOWN = 110e-9
PUMP_WAIT = 100e-9
AFTER_FIRST = 12e-9
ENVELOPE = 2e-9
C1, C2, C3 = 130e-12, 5e-12, 2.8e-12

INNER = ["outp", "outn", "vc", "vcap", "vtune", "xcp.vbp", "up", "dn"]
LOADS = {"clk_outp": "300f", "clk_outn": "300f", "ref_clk": "20f"}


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


def step_source(name, vdd, level_at_zero, changes):
    """A logic control from the sequencer: 50 ps edges through 200 ohm."""
    level = level_at_zero
    points = [f"0 {level * vdd}"]
    for time in changes:
        points.append(f"{time:.6g} {level * vdd}")
        level = 1 - level
        points.append(f"{time + 50e-12:.6g} {level * vdd}")
    return [f"v{name} {name}_src 0 pwl({' '.join(points)})", f"r{name} {name}_src {name} 200"]


def wake_deck(env, band, vlock, stop, step, ports):
    vdd = env["vdd"]
    wake_up = HOLD_DOWN + PUMP_WAIT
    lines = ["wake from standby", f".include {env['header']}", f".include {env['netlist']}",
             f".include {bench.ROOT / 'analog' / 'pll.sp'}", "vdd vdd 0 {vdd}"]

    # static controls: trim code 0, pump code 2, release state code 1, bias on throughout, window comparators idle
    static = {**bench.bits("band", band, 4), **bench.bits("icp", 2, 2), **bench.bits("duty", 0, 8),
              **bench.bits("rel", 1, 3), "bias_en": 1, "preset": 0, "win_en": 0}
    for name, level in static.items():
        if name in ports:
            lines.append(f"v{name} {name} 0 {level * vdd}")

    # sequencer: en up, hold down after the oscillator start, wake after the pump's replica loop
    lines += step_source("en", vdd, 0, [EN_UP])
    lines += step_source("hold", vdd, 1, [HOLD_DOWN])
    lines += step_source("wake", vdd, 0, [wake_up])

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
        # the noiseless tank is started by a 0.1 fC kick as en rises, about its thermal noise charge
        f"ikick xpll.outn xpll.outp pwl(0 0 {EN_UP} 0 {EN_UP + 10e-12} 2u {EN_UP + 60e-12} 2u {EN_UP + 70e-12} 0)",
        ".control",
        "set filetype=binary",
        f"save {save}",
        f"tran {step} {stop} 0 {step}",
        f"write run.raw {save}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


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


def main():
    env = bench.corner()
    vdd = env["vdd"]
    workdir = env["dir"]
    step = bench.LOOP_STEP
    band, vlock, kvco = bench.find_lock(env, workdir, step)

    # the release lands on the first or second ref2x edge after wake, then 8.1 to 8.7 ns to fb
    wake_up = HOLD_DOWN + PUMP_WAIT
    stop = wake_up + 2 * bench.REF_PERIOD + AFTER_FIRST
    ports = pll_ports()
    data = bench.run(workdir / "wake", wake_deck(env, band, vlock, stop, step, ports))
    t = data["time"]

    def wave(net):
        return data[f"v({probe(ports, net)})"]

    tank = wave("outp") - wave("outn")
    vco_start, amplitude = start_time(t, tank, EN_UP)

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
    recovery = settle_time(t, wave("xcp.vbp"), HOLD_DOWN, release[0], 5e-3)
    last = (t >= release[0] - bench.REF_PERIOD) & (t <= release[0])
    ripple = float(np.ptp(wave("xcp.vbp")[last]))
    charge = (C1 * (np.interp(release[0], t, wave("vcap")) - np.interp(HOLD_DOWN, t, wave("vcap")))
              + C2 * (np.interp(release[0], t, wave("vc")) - np.interp(HOLD_DOWN, t, wave("vc")))
              + C3 * (np.interp(release[0], t, wave("vtune")) - np.interp(HOLD_DOWN, t, wave("vtune"))))
    up_pulses = bench.crossings(t, wave("up"), vdd / 2, "rise")
    dn_pulses = bench.crossings(t, wave("dn"), vdd / 2, "rise")

    print(f"band = {band}")
    print(f"lock_vtune_v = {vlock:.4f}")
    print(f"kvco_mhz_per_v = {kvco / 1e6:.2f}")
    print(f"vco_start_ns = {vco_start * 1e9:.1f}")
    print(f"tank_amplitude_mv = {amplitude * 1e3:.0f}")
    print(f"release_after_ref2x_ps = {(release[0] - before[-1]) * 1e12:.1f}")
    print(f"release_edges_after_wake = {np.count_nonzero((reference > wake_up) & (reference <= release[0]))}")
    print(f"first_fb_error_ps = {first_error * 1e12:.1f}")
    print(f"first_fb_on_rising_comparison = {int(from_rise)}")
    print(f"release_to_fb_ns = {(feedback[0] - release[0]) * 1e9:.3f}")
    print(f"pfd_pulses_before_release = {np.count_nonzero(up_pulses < release_pfd[0]) + np.count_nonzero(dn_pulses < release_pfd[0])}")
    print(f"pump_recovery_ns = {recovery * 1e9:.1f}")
    print(f"pump_bias_ripple_mv = {ripple * 1e3:.1f}")
    print(f"charge_hold_to_release_fc = {charge * 1e15:.2f}")


if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, bench.MeasureError) as error:
        print(f"wake bench failed: {error}", file=sys.stderr)
        sys.exit(1)
