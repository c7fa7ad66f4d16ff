"""Phase-domain open loop of the charge-pump PLL."""

import numpy as np
from scipy.optimize import brentq


def filter_impedance(s, r1, c1, c2, r3, c3, cload=0.0):
    """Pump current to vtune transimpedance of the third-order filter."""
    z_zero = r1 + 1 / (s * c1)
    z_shunt = 1 / (1 / z_zero + s * c2)
    z_tail = 1 / (s * (c3 + cload))
    return z_shunt * z_tail / (z_shunt + r3 + z_tail)


def open_loop(f, icp, kvco, n, fref, filt):
    """Loop gain at frequency f (Hz); kvco in Hz/V, with the PFD's half-period sampling delay."""
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return (icp / (2 * np.pi)) * filter_impedance(s, **filt) * (2 * np.pi * kvco / s) / n * np.exp(-s / (2 * fref))


def crossover(icp, kvco, n, fref, filt):
    return brentq(lambda f: abs(open_loop(f, icp, kvco, n, fref, filt)) - 1, 1e3, fref / 2)


def phase_margin(icp, kvco, n, fref, filt):
    fc = crossover(icp, kvco, n, fref, filt)
    return 180 + np.degrees(np.angle(open_loop(fc, icp, kvco, n, fref, filt)))


def bandwidth(icp, kvco, n, fref, filt):
    """Closed-loop -3 dB frequency of the reference-to-output phase transfer, normalised to N."""
    def excess(f):
        g = open_loop(f, icp, kvco, n, fref, filt)
        return abs(g / (1 + g)) - 1 / np.sqrt(2)
    f = np.logspace(3, np.log10(fref / 2), 2000)
    g = open_loop(f, icp, kvco, n, fref, filt)
    above = np.nonzero(np.abs(g / (1 + g)) >= 1 / np.sqrt(2))[0]
    return brentq(excess, f[above[-1]], f[above[-1] + 1])
