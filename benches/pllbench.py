"""Decks of the whole transistor loop, shared by the loop and cycles benches."""

import os
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import measure
import tune
import vco_tune

ROOT = Path(__file__).resolve().parents[1]
WORKERS = 4
REF_PERIOD = 16e-9
REF_DELAY = 2e-9
VCO_TARGET = 4.0e9


class BenchError(RuntimeError):
    pass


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
         enable=True, icp=2, duty=0, save=(), behavioural=None):
    """One run of the top level with its controls, preset filter voltage and releases."""
    vdd = env["vdd"]
    controls = {**bits("band", band, 4), **bits("icp", icp, 2), **bits("duty", duty, 8),
                "en": int(enable), "hold": 0, "preset": 0}
    lines = [title, f".include {env['header']}", f".include {env['netlist']}",
             f".include {ROOT / 'analog' / 'pll.sp'}", f".include {ROOT / 'benches' / 'pll_behavioural.sp'}",
             "vdd vdd 0 {vdd}"]

    # logic levels from the control block
    for name, level in controls.items():
        lines.append(f"v{name} {name} 0 {level * vdd}")

    # reference through 50 ohm, 100 ps edges
    lines.append(f"vref refsrc 0 pulse(0 {vdd} {REF_DELAY} 100p 100p {REF_PERIOD / 2 - 100e-12} {REF_PERIOD})")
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
        "+ icp0 icp1 en hold preset rstb_div rstb_pfd clk_outp clk_outn ref_clk vdd 0 "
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


def run(folder, text):
    """Run one deck in its own folder and return its waveforms."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "deck.sp").write_text(text)
    try:
        vco_tune.run_deck(folder)
    except RuntimeError as error:
        raise BenchError(str(error)) from error
    return measure.read_raw(folder / "run.raw")


def run_all(jobs):
    """Run (folder, deck) pairs in a fixed pool; any failure fails the bench."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        return list(pool.map(lambda job: run(*job), jobs))


def rising(data, node, vdd):
    return measure.crossings(data["time"], data[node], vdd / 2, "rise")


def find_lock(env, workdir, step):
    """Band and vtune that lock at 4.0 GHz, as band search and acquisition would leave them.

    The oscillator runs with its real loads at the loop's own time step, so the lock point
    carries the same integration error as the loop run.
    """
    vdd = env["vdd"]
    mid = vdd / 2

    def frequencies(points):
        folders = []
        for band, vtune in points:
            folder = workdir / f"vco_b{band:02d}_{vtune:.3f}"
            vco_tune.write_deck(folder, band, vtune, env["header"], env["netlist"], [], step)
            folders.append(folder)
        with ThreadPoolExecutor(max_workers=WORKERS) as pool:
            list(pool.map(vco_tune.run_deck, folders))
        return [tune.frequency(wave["time"], vco_tune.column(wave, "v(outp)-v(outn)"), vco_tune.T_MEASURE)
                for wave in map(vco_tune.read_wave, folders)]

    mids = np.array(frequencies([(band, mid) for band in range(16)]))
    band = int(np.argmin(np.abs(mids - VCO_TARGET)))
    vtunes = (mid - 0.1, mid, mid + 0.1)
    low, high = frequencies([(band, vtunes[0]), (band, vtunes[2])])
    curve = (low, mids[band], high)
    vlock = tune.lock_voltage(vtunes, curve, VCO_TARGET)
    if vlock is None:
        raise BenchError(f"band {band} does not reach 4.0 GHz within 0.1 V of mid-range")
    return band, vlock, tune.kvco(vtunes, curve, vlock - 0.02, vlock + 0.02)
