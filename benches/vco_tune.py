import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import pllbench as bench


def terminal_voltages(wave, devices, label):
    """Settled drain, gate and source voltages of each device, keyed by device and run."""
    t = wave["time"]
    settled = t >= bench.T_MEASURE
    zero = np.zeros(np.count_nonzero(settled))
    return {f"{name} {label}": tuple(zero if n == "0" else bench.column(wave, bench.net_vector(n))[settled]
                                     for n in nets)
            for name, nets in devices.items()}


def range_ends(header, netlist, vdd, root):
    """Band 0 at the bottom and band 15 at the top of the control range, the two runs
    that bound the tuning range."""
    low, high = bench.oscillator_frequencies(header, netlist, root, [(0, 0.30), (15, vdd - 0.30)])
    print(f"f_low_ghz = {low / 1e9:.4f}")
    print(f"f_high_ghz = {high / 1e9:.4f}")
    print(f"tune_margin_mhz = {bench.tuning_margin(low, high) / 1e6:.1f}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--range", action="store_true", help="only the two runs at the ends of the tuning range")
    args = parser.parse_args()
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    root = Path(os.environ["SIGNOFF_DIR"]) / "vco_tune"

    if args.range:
        range_ends(header, netlist, vdd, root)
        return

    vtunes = (0.30, vdd / 2, vdd - 0.30)
    devices = bench.vco_devices(netlist)
    probes = sorted({n for nets in devices.values() for n in nets if n != "0"})

    jobs = []
    for band in bench.BANDS:
        for k, vtune in enumerate(vtunes):
            folder = root / f"b{band:02d}_v{k}"
            bench.write_vco_deck(folder, band, vtune, header, netlist,
                                 probes if band in bench.STRESS_BANDS else [])
            jobs.append((band, k, folder))

    # stress only, at the rails that the pump can reach while the vco runs
    rails = []
    for band in bench.STRESS_BANDS:
        for vtune in (0.0, vdd):
            folder = root / f"b{band:02d}_rail{vtune:.2f}"
            bench.write_vco_deck(folder, band, vtune, header, netlist, probes)
            rails.append((band, vtune, folder))

    with ThreadPoolExecutor(max_workers=bench.WORKERS) as pool:
        list(pool.map(bench.run_deck, [folder for _, _, folder in jobs] + [folder for _, _, folder in rails]))

    freq = np.full((16, 3), np.nan)
    supply = []
    stress = {}
    for band, k, folder in jobs:
        wave = bench.read_wave(folder)
        t = wave["time"]
        freq[band, k] = bench.oscillation_frequency(t, bench.column(wave, "v(outp)-v(outn)"), bench.T_MEASURE)
        supply.append(-bench.mean_over(t, bench.column(wave, "i(vsup)"), bench.T_MEASURE))
        if band in bench.STRESS_BANDS:
            stress.update(terminal_voltages(wave, devices, f"band {band} vtune {vtunes[k]:.2f}"))
    rail_stress = {}
    for band, vtune, folder in rails:
        rail_stress.update(terminal_voltages(bench.read_wave(folder), devices, f"band {band} vtune {vtune:.2f}"))

    with open(root.parent / "tuning.csv", "w") as table:
        table.write("band,vtune_v,freq_hz\n")
        for band in bench.BANDS:
            for k, vtune in enumerate(vtunes):
                table.write(f"{band},{vtune:.4f},{freq[band, k]:.6e}\n")

    for band in bench.BANDS:
        print(f"band {band:2d}: " + "  ".join(f"{f / 1e9:.4f}" for f in freq[band]) + " GHz",
              file=sys.stderr)

    overlap = bench.overlaps(freq[:, 0], freq[:, 2])
    range_v, range_at = bench.worst_stress(stress)
    stress_v, stress_at = bench.worst_stress({**stress, **rail_stress})
    print(f"worst stress inside the control range at {range_at}", file=sys.stderr)
    print(f"worst stress at {stress_at}", file=sys.stderr)
    slopes = [bench.kvco(vtunes, freq[band], 0.35 * vdd, 0.65 * vdd) for band in bench.BANDS]
    locks = [bench.lock_voltage(vtunes, freq[band], bench.F_LOCK) for band in bench.BANDS]
    candidates = [band for band in bench.BANDS if locks[band] is not None]
    if not candidates:
        raise RuntimeError("no band reaches 4.0 GHz")
    lock_band = min(candidates, key=lambda band: abs(locks[band] - vdd / 2))

    print(f"f_low_ghz = {freq[0, 0] / 1e9:.4f}")
    print(f"f_high_ghz = {freq[15, 2] / 1e9:.4f}")
    print(f"tune_margin_mhz = {bench.tuning_margin(freq[0, 0], freq[15, 2]) / 1e6:.1f}")
    print(f"overlap_min_pct = {np.min(overlap):.2f}")
    print(f"stress_v = {stress_v:.4f}")
    print(f"stress_range_v = {range_v:.4f}")
    for band in bench.BANDS:
        print(f"kvco_b{band}_mhz_per_v = {slopes[band] / 1e6:.2f}")
    print(f"lock_step_max_v = {bench.lock_step_max(locks):.4f}")
    print(f"lock_band = {lock_band}")
    print(f"lock_vtune_v = {locks[lock_band]:.4f}")
    print(f"kvco_lock_mhz_per_v = {slopes[lock_band] / 1e6:.2f}")
    print(f"supply_ma = {max(supply) * 1e3:.3f}")

    print(f"cpu_s = {bench.children_cpu():.0f}")

if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError, KeyError) as err:
        print(f"vco_tune: {err}", file=sys.stderr)
        sys.exit(1)
