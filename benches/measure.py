"""Edge, phase-error and frequency measurements on ngspice waveforms."""

import numpy as np


class MeasureError(ValueError):
    pass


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


def crossings(t, v, level, edge="rise"):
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


def frequency(edges):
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
