import numpy as np

import measure


def _trace(t, v):
    return measure._check(t, v)


def crossings(t, v, level=0.0, edge="rise"):
    """Times where v crosses level, linearly interpolated between samples."""
    return measure.crossings(t, v, level, edge)


def frequency(t, v, t_from, min_cycles=4):
    """Mean frequency from the rising zero crossings after t_from."""
    t, v = _trace(t, v)
    keep = t >= t_from
    if np.count_nonzero(keep) < 2:
        raise ValueError("no samples after t_from")
    edges = crossings(t[keep], v[keep])
    if edges.size < min_cycles + 1:
        raise ValueError(f"only {edges.size} rising crossings, need {min_cycles + 1}")
    period = np.diff(edges)
    if np.max(period) > 1.5 * np.min(period):
        raise ValueError("crossings are not periodic")
    return measure.frequency(edges)


def mean_over(t, v, t_from):
    """Time average of v after t_from (trapezoidal, for uneven steps)."""
    t, v = _trace(t, v)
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
