"""Phase-domain loop of the charge-pump PLL: open loop, margins, transfers and step responses."""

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


def closed_loop(f, icp, kvco, n, fref, filt):
    """Reference-to-output phase transfer, normalised to N."""
    g = open_loop(f, icp, kvco, n, fref, filt)
    return g / (1 + g)


def bandwidth(icp, kvco, n, fref, filt):
    """Closed-loop -3 dB frequency of the reference-to-output phase transfer, normalised to N."""
    def excess(f):
        return abs(closed_loop(f, icp, kvco, n, fref, filt)) - 1 / np.sqrt(2)
    f = np.logspace(3, np.log10(fref / 2), 2000)
    above = np.nonzero(np.abs(closed_loop(f, icp, kvco, n, fref, filt)) >= 1 / np.sqrt(2))[0]
    if above.size == 0 or above[-1] + 1 >= f.size:
        raise ValueError("no -3 dB point below half the comparison rate")
    return brentq(excess, f[above[-1]], f[above[-1] + 1])


# filter as a state-space network

def filter_states(r1, c1, c2, r3, c3, cload=0.0):
    """State matrices of (v_c1, v_c2, v_c3) driven by the pump current into the C2 node."""
    c3 = c3 + cload
    a = np.array([
        [-1 / (r1 * c1), 1 / (r1 * c1), 0],
        [1 / (r1 * c2), -1 / (r1 * c2) - 1 / (r3 * c2), 1 / (r3 * c2)],
        [0, 1 / (r3 * c3), -1 / (r3 * c3)],
    ])
    b = np.array([0, 1 / c2, 0])
    return a, b


def _modal(lam, t):
    """exp(lam t), its integral phi1 and the integral of that, phi2, safe at lam = 0."""
    x = lam * t
    small = np.abs(x) < 1e-6
    safe = np.where(small, 1.0, lam)
    e = np.exp(x)
    phi1 = np.where(small, t * (1 + x / 2), (e - 1) / safe)
    phi2 = np.where(small, t * t / 2 * (1 + x / 3), (phi1 - t) / safe)
    return e, phi1, phi2


def comparisons(start_error, count, icp, kvco, n, fref, filt, f_out=4.0e9, start_volts=0.0):
    """Phase error at each comparison after a phase step (start_error, s) or a tuning offset (start_volts).

    start_volts is one offset for every capacitor, or one each for C1, C2 and C3.

    The pump drives icp for the width of each error, up when the feedback edge is late.
    The feedback edge moves by the time integral of the frequency deviation over f_out.
    Positive errors mean the feedback edge is late.
    """
    a, b = filter_states(**filt)
    lam, vectors = np.linalg.eig(a)
    lam, vectors = lam.real, vectors.real
    inverse = np.linalg.inv(vectors)
    drive = inverse @ b
    tune = vectors[2]
    period = 1 / fref
    z = inverse @ np.broadcast_to(np.asarray(start_volts, dtype=float), (3,))
    errors = np.empty(count)
    error = start_error
    for k in range(count):
        errors[k] = error
        width = min(abs(error), period)
        current = np.sign(error) * icp

        # pump on, then off for the rest of the period
        e, phi1, phi2 = _modal(lam, width)
        area = phi1 * z + phi2 * drive * current
        z = e * z + phi1 * drive * current
        e, phi1, phi2 = _modal(lam, period - width)
        area = area + phi1 * z
        z = e * z
        error = error - kvco / f_out * float(tune @ area)
    return errors


def settling_time(errors, fref, tolerance):
    """Time of the first comparison after which every error stays within tolerance."""
    errors = np.asarray(errors, dtype=float)
    outside = np.nonzero(np.abs(errors) > tolerance)[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] == errors.size - 1:
        raise ValueError("the error has not settled by the last comparison")
    return (outside[-1] + 1) / fref
