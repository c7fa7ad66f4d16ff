"""Output phase noise of the loop by source, and its integrated jitter.

Every density is one-sided: rad^2/Hz for phase, A^2/Hz for current, V^2/Hz for voltage
and s^2/Hz for edge timing.  Random noise here is an estimate from device noise and
simulated sensitivities, because ngspice devices are silent in transient.
"""

import numpy as np
from scipy.integrate import trapezoid

from model import loop

BOLTZMANN = 1.380649e-23


def thermal(resistance, temperature):
    """Open-circuit voltage noise density of a resistor, V^2/Hz."""
    return 4 * BOLTZMANN * temperature * resistance


def sampled_timing(sigma, rate):
    """Density of a white edge-timing error of sigma (s rms) sampled at rate, s^2/Hz."""
    return 2 * sigma ** 2 / rate


def _parts(f, kvco, filt):
    s = 2j * np.pi * np.asarray(f, dtype=float)
    c3 = filt["c3"] + filt.get("cload", 0.0)
    z1 = filt["r1"] + 1 / (s * filt["c1"])
    z2 = 1 / (s * filt["c2"])
    z3 = 1 / (s * c3)
    r3 = filt["r3"]
    vco = 2 * np.pi * kvco / s
    return z1, z2, z3, r3, vco


def transfers(f, icp, kvco, n, fref, filt, f_out):
    """Magnitude-squared transfer of each source to output phase in closed loop."""
    g = loop.open_loop(f, icp, kvco, n, fref, filt)
    z1, z2, z3, r3, vco = _parts(f, kvco, filt)
    closed = np.abs(g / (1 + g)) ** 2
    error = np.abs(1 / (1 + g)) ** 2

    # r1 in series with c1: divider onto the c2 node, then the r3 c3 pole
    rest = 1 / (1 / z2 + 1 / (r3 + z3))
    r1_to_tune = rest / (rest + z1) * z3 / (r3 + z3)

    # r3 in series: c3 against the rest of the network
    node = 1 / (1 / z2 + 1 / z1)
    r3_to_tune = z3 / (z3 + r3 + node)
    return {
        "timing": (2 * np.pi * f_out) ** 2 * closed,
        "pump": (2 * np.pi * n / icp) ** 2 * closed,
        "r1": np.abs(r1_to_tune * vco) ** 2 * error,
        "r3": np.abs(r3_to_tune * vco) ** 2 * error,
        "vco": error,
    }


def vco_phase_noise(f, sensitivity, white, flicker):
    """Free-running VCO phase noise from its impulse sensitivity and cyclostationary noise.

    sensitivity: phase per injected charge (rad/C) at phases spread evenly over a cycle.
    white: differential noise current density (A^2/Hz) at the same phases, white part.
    flicker: callable of frequency giving the low-frequency excess density at those phases.
    White noise folds in through the rms of the effective sensitivity, flicker through its mean.
    """
    f = np.asarray(f, dtype=float)
    sensitivity = np.asarray(sensitivity, dtype=float)
    white = np.asarray(white, dtype=float)
    thermal_part = np.mean(sensitivity ** 2 * white)
    excess = np.array([np.mean(sensitivity * np.sqrt(np.clip(flicker(x), 0, None))) ** 2 for x in f])
    return (thermal_part + excess) / (2 * np.pi * f) ** 2


def output_noise(f, icp, kvco, n, fref, filt, f_out, sources):
    """Closed-loop output phase noise of each source.

    sources holds densities on the grid f: timing (s^2/Hz at the detector inputs),
    pump (A^2/Hz, already scaled by the pump's on-time), r1 and r3 (V^2/Hz) and vco (rad^2/Hz).
    """
    h = transfers(f, icp, kvco, n, fref, filt, f_out)
    return {name: np.asarray(density, dtype=float) * h[kind]
            for name, (kind, density) in sources.items()}


def jitter(f, density, f_low=10e3, f_high=20e6, f_out=4.0e9):
    """rms jitter (s) of a phase density integrated from f_low to f_high."""
    f = np.asarray(f, dtype=float)
    density = np.asarray(density, dtype=float)
    if f.shape != density.shape or f.size < 2 or np.any(np.diff(f) <= 0):
        raise ValueError("frequency and density must be equal rising arrays")
    if f[0] > f_low or f[-1] < f_high:
        raise ValueError("the grid does not cover the integration band")
    if not np.all(np.isfinite(density)) or np.any(density < 0):
        raise ValueError("density holds a negative or non-finite value")
    grid = np.logspace(np.log10(f_low), np.log10(f_high), 4000)
    values = np.exp(np.interp(np.log(grid), np.log(f), np.log(np.maximum(density, 1e-300))))
    return np.sqrt(trapezoid(values, grid)) / (2 * np.pi * f_out)


def spot(f, density, at):
    """Single-sideband phase noise L (dBc/Hz) of a one-sided phase density at the offset at."""
    f = np.asarray(f, dtype=float)
    density = np.asarray(density, dtype=float)
    if f.shape != density.shape or f.size < 2 or np.any(np.diff(f) <= 0):
        raise ValueError("frequency and density must be equal rising arrays")
    if not f[0] <= at <= f[-1]:
        raise ValueError(f"the grid does not reach {at:g} Hz")
    if not np.all(np.isfinite(density)) or np.any(density <= 0):
        raise ValueError("density holds a non-positive or non-finite value")
    value = np.exp(np.interp(np.log(at), np.log(f), np.log(density)))
    return 10 * np.log10(value / 2)


def normalised_floor(in_band, n, rate):
    """In-band phase noise (dBc/Hz) with the divider's gain and the comparison rate taken out, dBc/Hz."""
    return in_band - 20 * np.log10(n) - 10 * np.log10(rate)
