"""VCO drift over temperature in a fixed band.

The logic picks the band once, at cold lock, and never again while the loop holds lock, so the
band must keep 4.0 GHz inside the control range wherever the temperature goes afterwards. The
bench runs the extracted VCO with its real loads at the corner's process, supply and passives,
at -40 and at 105 C, with the coil's winding resistance following its temperature coefficient.
It finds the band as the logic's search does at -40 C, reads that band's tuning curve at both
temperatures, and moves a lock at either end of the vtune window from one temperature to the
other. The margin is the smallest distance of a moved lock voltage from the ends of the control
range. The same runs at the two rails of bands 0 and 15 give the thin-oxide stress with the
coil's temperature coefficient.
"""

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import pllbench as bench
import vco_tune

T_COLD = -40.0
T_HOT = 105.0
# the kit's parasitic resistor model for its aluminium metals (resistor model library,
# Rparasitic) takes 3.53e-3 per kelvin; the coil is wound in the top aluminium layers
COIL_TC1 = 3.53e-3
# vtune window of the window comparators and the control range of the tuning rows, as
# fractions of VDD and as volts from the rails
WINDOW = (0.35, 0.65)
CONTROL_FROM_RAIL = 0.30
WORKERS = 4


def set_temperature(header, temp):
    """The corner's header with its one .temp line set to temp."""
    lines = header.splitlines()
    hits = [k for k, line in enumerate(lines) if re.match(r"\s*\.temp\s+\S+", line, re.I)]
    if len(hits) != 1:
        raise ValueError(f"the header holds {len(hits)} .temp lines, need exactly one")
    lines[hits[0]] = f".temp {temp:g}"
    return "\n".join(lines) + "\n"


def coil_with_tc(netlist, tc1, name="coil_drift"):
    """The netlist's coil subcircuit under a new name, its winding resistors (names rw*) given
    tc1. The substrate shunt keeps its values."""
    body = re.search(r"^\.subckt\s+coil\s+(.*?)$(.*?)^\.ends", netlist, re.M | re.S | re.I)
    if not body:
        raise ValueError("no coil subcircuit in the netlist")
    lines = []
    winding = 0
    for line in body.group(2).splitlines():
        words = line.split()
        if words and re.match(r"rw\w*$", words[0], re.I):
            if len(words) != 4 or any("=" in w for w in words):
                raise ValueError(f"winding resistor line not understood: {line.strip()}")
            line = f"{line.rstrip()} tc1={tc1:g}"
            winding += 1
        lines.append(line)
    if winding == 0:
        raise ValueError("the coil has no winding resistor")
    return f".subckt {name} {body.group(1).strip()}\n" + "\n".join(lines).strip("\n") + f"\n.ends {name}\n"


def write_deck(folder, band, vtune, header, netlist, coil, probes):
    """vco_tune's deck with the coil taken from coil, a file holding coil_drift."""
    bench.write_vco_deck(folder, band, vtune, header, netlist, probes)
    deck = (folder / "deck.sp").read_text()
    plain = "xcoil outp outn vdd 0 coil\n"
    if deck.count(plain) != 1:
        raise ValueError("the vco deck does not place the coil as expected")
    deck = deck.replace(plain, f".include {coil}\nxcoil outp outn vdd 0 coil_drift\n")
    (folder / "deck.sp").write_text(deck)


def _curve(v_points, f_points, name):
    v = bench._finite(v_points, "v_points")
    f = bench._finite(f_points, name)
    if v.shape != f.shape or v.size < 2:
        raise ValueError("need two or more points of equal count")
    if np.any(np.diff(v) <= 0):
        raise ValueError("control voltages must rise")
    if np.any(np.diff(f) <= 0):
        raise ValueError(f"{name} does not rise with vtune")
    return v, f


def voltage_at(v_points, f_points, f_target):
    """Control voltage of f_target on a rising tuning curve, linear between points and along the
    end segment beyond them, so that a lock pushed past the sampled range still has a value."""
    v, f = _curve(v_points, f_points, "f_points")
    if not np.isfinite(f_target):
        raise ValueError("f_target is not finite")
    if f_target <= f[0]:
        k = 0
    elif f_target >= f[-1]:
        k = v.size - 2
    else:
        k = int(np.searchsorted(f, f_target)) - 1
    return float(v[k] + (f_target - f[k]) * (v[k + 1] - v[k]) / (f[k + 1] - f[k]))


def moved_lock(v_points, f_from, f_to, v_lock):
    """Lock voltage after a temperature move, for a loop locked at v_lock on curve f_from: the
    loop holds the frequency that it had, so it settles where f_to gives it."""
    v, f = _curve(v_points, f_from, "f_from")
    if not v[0] <= v_lock <= v[-1]:
        raise ValueError(f"v_lock = {v_lock} lies outside the points")
    return voltage_at(v, f_to, float(np.interp(v_lock, v, f)))


def drift_margin(v_points, f_cold, f_hot, window, control):
    """Smallest distance, in volts, of a moved lock voltage from the ends of the control range,
    over a lock at either end of the window at either temperature moved to the other; negative
    where a move leaves the range. Returns the margin and the worst case's words."""
    lo, hi = control
    if not lo < window[0] < window[1] < hi:
        raise ValueError("the window must lie inside the control range")
    worst, where = np.inf, None
    for start, f_from, f_to, end in (("cold", f_cold, f_hot, "hot"), ("hot", f_hot, f_cold, "cold")):
        for edge in window:
            v = moved_lock(v_points, f_from, f_to, edge)
            margin = min(v - lo, hi - v)
            if margin < worst:
                worst, where = margin, f"locked {start} at {edge:.3f} V, {v:.3f} V {end}"
    return float(worst), where


def main():
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    root = Path(os.environ["SIGNOFF_DIR"]) / "vco_drift"
    root.mkdir(parents=True, exist_ok=True)

    coil = root / "coil_drift.spice"
    coil.write_text(coil_with_tc(Path(netlist).read_text(), COIL_TC1))
    headers = {}
    for label, temp in (("cold", T_COLD), ("hot", T_HOT)):
        headers[label] = root / f"header_{label}.spice"
        headers[label].write_text(set_temperature(header, temp))

    devices = bench.vco_devices(netlist)
    probes = sorted({n for nets in devices.values() for n in nets if n != "0"})

    def folder_of(label, band, vtune):
        return root / f"{label}_b{band:02d}_{vtune:.3f}"

    def frequencies(label, points):
        folders = []
        for band, vtune in points:
            folder = folder_of(label, band, vtune)
            if not (folder / "wave.txt").exists():
                write_deck(folder, band, vtune, str(headers[label]), netlist, str(coil), [])
                folders.append(folder)
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            list(pool.map(bench.run_deck, folders))
        out = []
        for band, vtune in points:
            wave = bench.read_wave(folder_of(label, band, vtune))
            out.append(bench.oscillation_frequency(wave["time"], bench.column(wave, "v(outp)-v(outn)"),
                                                   bench.T_MEASURE))
        return out

    # the band as the logic's search finds it cold
    mid = vdd / 2
    band, _ = bench.nearest_band(lambda b: frequencies("cold", [(b, mid)])[0])

    control = (CONTROL_FROM_RAIL, vdd - CONTROL_FROM_RAIL)
    window = (WINDOW[0] * vdd, WINDOW[1] * vdd)
    vtunes = [control[0], window[0], mid, window[1], control[1]]
    jobs = [(label, [(band, v) for v in vtunes]) for label in ("cold", "hot")]

    # stress at the rails that the pump can reach while the vco runs, at both temperatures
    rails = []
    for label in ("cold", "hot"):
        for b in bench.STRESS_BANDS:
            for vtune in (0.0, vdd):
                folder = root / f"{label}_rail_b{b:02d}_{vtune:.2f}"
                write_deck(folder, b, vtune, str(headers[label]), netlist, str(coil), probes)
                rails.append((label, b, vtune, folder))
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        stress_runs = [pool.submit(bench.run_deck, folder) for _, _, _, folder in rails]
        curves = {label: frequencies(label, points) for label, points in jobs}
        for run in stress_runs:
            run.result()

    f_cold, f_hot = curves["cold"], curves["hot"]
    cold_lock = bench.lock_voltage(vtunes, f_cold, bench.F_LOCK)
    if cold_lock is None:
        raise bench.BenchError(f"band {band} does not reach 4.0 GHz within the control range at {T_COLD:g} C")
    hot_lock = moved_lock(vtunes, f_cold, f_hot, cold_lock)
    margin, where = drift_margin(vtunes, f_cold, f_hot, window, control)
    print(f"worst move: {where}", file=sys.stderr)

    stress = {}
    for label, b, vtune, folder in rails:
        wave = bench.read_wave(folder)
        peak, at = bench.worst_stress(vco_tune.terminal_voltages(wave, devices, f"band {b} vtune {vtune:.2f}"))
        if peak > stress.get(label, (-1.0, None))[0]:
            stress[label] = (peak, at)
    for label in ("cold", "hot"):
        print(f"worst stress {label} at {stress[label][1]}", file=sys.stderr)

    figures = {
        "band": f"{band}",
        "cold_lock_v": f"{cold_lock:.4f}",
        "hot_lock_v": f"{hot_lock:.4f}",
        "drift_mhz": f"{(f_hot[2] - f_cold[2]) / 1e6:.2f}",
        "lock_move_mv": f"{(hot_lock - cold_lock) * 1e3:.1f}",
        "margin_mv": f"{margin * 1e3:.1f}",
        "stress_cold_v": f"{stress['cold'][0]:.4f}",
        "stress_hot_v": f"{stress['hot'][0]:.4f}",
        "stress_v": f"{max(stress['cold'][0], stress['hot'][0]):.4f}",
        "cpu_s": f"{bench.children_cpu():.0f}",
    }
    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError, KeyError) as err:
        print(f"vco_drift: {err}", file=sys.stderr)
        sys.exit(1)
