import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import tune  # noqa: E402

BANDS = range(16)
STRESS_BANDS = (0, 15)
F_LOCK = 4.0e9
T_STOP = 6e-9
T_MEASURE = 3e-9
T_STEP = 4e-12
JOBS = min(4, int(os.environ.get("VCO_TUNE_JOBS", "4")))

PORTS = ["outp", "outn", "lp", "ln", "tap", "vtune", "band0", "band1", "band2", "band3",
         "en", "ibias_vco", "vpreset", "vdd", "0"]

DECK = """vco_tune band {band} vtune {vtune:.4f}
.include {header}
.include {netlist}

xvco {ports} vco
xcoil lp ln tap 0 coil

* loads: divider with its converter, and the output buffer into 300 ff
xdiv2 outp outn en en ibias_cml0 q2p q2n vdd 0 div2_cml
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
        raise RuntimeError("no vco subcircuit in the netlist")
    ports = body.group(1).split()
    ports = [p for p in ports if "=" not in p]
    if len(ports) != len(PORTS):
        raise RuntimeError("vco port count differs from the bench")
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
        raise RuntimeError("no thin-oxide devices found in the vco")
    return devices


def net_vector(net):
    return None if net == "0" else f"v({net})"


def write_deck(folder, band, vtune, header, netlist, probes, step=T_STEP):
    folder.mkdir(parents=True, exist_ok=True)
    bits = "\n".join(f"vband{i} band{i} 0 {{{(band >> i) & 1}*vdd}}" for i in range(4))
    extra = "".join(f" {net_vector(n)}" for n in probes)
    deck = DECK.format(band=band, vtune=vtune, header=header, netlist=netlist,
                       ports=" ".join(PORTS), bands=bits, step=f"{step:.3g}",
                       stop=f"{T_STOP:.3g}", probes=extra)
    (folder / "deck.sp").write_text(deck)


def run_deck(folder):
    with open(folder / "run.log", "w") as log:
        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, stdout=log,
                              stderr=subprocess.STDOUT)
    text = (folder / "run.log").read_text()
    if done.returncode != 0:
        raise RuntimeError(f"ngspice exited with {done.returncode} in {folder}")
    bad = [line for line in text.splitlines()
           if re.match(r"\s*(error|fatal)", line, re.I) or "timestep too small" in line.lower()]
    if bad:
        raise RuntimeError(f"ngspice reported '{bad[0].strip()}' in {folder}")


def read_wave(folder):
    path = folder / "wave.txt"
    if not path.exists():
        raise RuntimeError(f"no waveform in {folder}")
    with open(path) as f:
        names = f.readline().split()
    data = np.loadtxt(path, skiprows=1, ndmin=2)
    if data.shape[0] < 10 or data.shape[1] != len(names):
        raise RuntimeError(f"waveform in {folder} is garbled")
    if data[-1, 0] < 0.999 * T_STOP:
        raise RuntimeError(f"run in {folder} stopped at {data[-1, 0]:.3g} s")
    return {name: data[:, k] for k, name in enumerate(names)}


def column(wave, vector):
    key = vector.replace(" ", "")
    for name, values in wave.items():
        if name.replace(" ", "") == key:
            return values
    raise RuntimeError(f"vector {vector} missing from the waveform")


def main():
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])
    root = Path(os.environ["SIGNOFF_DIR"]) / "vco_tune"

    vtunes = (0.30, vdd / 2, vdd - 0.30)
    devices = vco_devices(netlist)
    probes = sorted({n for nets in devices.values() for n in nets if n != "0"})

    jobs = []
    for band in BANDS:
        for k, vtune in enumerate(vtunes):
            folder = root / f"b{band:02d}_v{k}"
            write_deck(folder, band, vtune, header, netlist,
                       probes if band in STRESS_BANDS else [])
            jobs.append((band, k, folder))

    with ThreadPoolExecutor(max_workers=JOBS) as pool:
        list(pool.map(run_deck, [folder for _, _, folder in jobs]))

    freq = np.full((16, 3), np.nan)
    supply = []
    stress = {}
    for band, k, folder in jobs:
        wave = read_wave(folder)
        t = wave["time"]
        freq[band, k] = tune.frequency(t, column(wave, "v(outp)-v(outn)"), T_MEASURE)
        supply.append(-tune.mean_over(t, column(wave, "i(vsup)"), T_MEASURE))
        if band in STRESS_BANDS:
            settled = t >= T_MEASURE
            zero = np.zeros(np.count_nonzero(settled))
            for name, nets in devices.items():
                d, g, s = (zero if n == "0" else column(wave, net_vector(n))[settled]
                           for n in nets)
                stress[f"{name} band {band} v{k}"] = (d, g, s)

    with open(root.parent / "tuning.csv", "w") as table:
        table.write("band,vtune_v,freq_hz\n")
        for band in BANDS:
            for k, vtune in enumerate(vtunes):
                table.write(f"{band},{vtune:.4f},{freq[band, k]:.6e}\n")

    for band in BANDS:
        print(f"band {band:2d}: " + "  ".join(f"{f / 1e9:.4f}" for f in freq[band]) + " GHz",
              file=sys.stderr)

    overlap = tune.overlaps(freq[:, 0], freq[:, 2])
    stress_v, stress_at = tune.worst_stress(stress)
    print(f"worst stress at {stress_at}", file=sys.stderr)
    slopes = [tune.kvco(vtunes, freq[band], 0.35 * vdd, 0.65 * vdd) for band in BANDS]
    locks = [tune.lock_voltage(vtunes, freq[band], F_LOCK) for band in BANDS]
    candidates = [band for band in BANDS if locks[band] is not None]
    if not candidates:
        raise RuntimeError("no band reaches 4.0 GHz")
    lock_band = min(candidates, key=lambda band: abs(locks[band] - vdd / 2))

    print(f"f_low_ghz = {freq[0, 0] / 1e9:.4f}")
    print(f"f_high_ghz = {freq[15, 2] / 1e9:.4f}")
    print(f"overlap_min_pct = {np.min(overlap):.2f}")
    print(f"stress_v = {stress_v:.4f}")
    for band in BANDS:
        print(f"kvco_b{band}_mhz_per_v = {slopes[band] / 1e6:.2f}")
    print(f"lock_step_max_v = {tune.lock_step_max(locks):.4f}")
    print(f"lock_band = {lock_band}")
    print(f"lock_vtune_v = {locks[lock_band]:.4f}")
    print(f"kvco_lock_mhz_per_v = {slopes[lock_band] / 1e6:.2f}")
    print(f"supply_ma = {max(supply) * 1e3:.3f}")


if __name__ == "__main__":
    try:
        main()
    except (RuntimeError, ValueError, OSError, KeyError) as err:
        print(f"vco_tune: {err}", file=sys.stderr)
        sys.exit(1)
