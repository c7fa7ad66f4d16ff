"""Deterministic tones and pump bias ripple over the settled end of a loop run."""

import numpy as np

import pllbench as bench
import spur

# settled end of a loop run, 64 comparisons
WINDOW = 32 * bench.REF_PERIOD
COMPARISON = bench.REF_PERIOD / 2
VTUNE_PHASES = 32
# the pump is idle this long before each ref2x rising edge
IDLE_BEFORE = 1e-9
SAVED = ("v(xpll.ref2x)", "v(xpll.fb)", "v(xpll.vtune)", "v(xpll.xcp.vbp)")


def spectral_peaks(samples, step, per_period):
    """Frequency and peak amplitude of each tone of uniform samples away from the reference harmonics.

    per_period is the number of samples in a reference period, whose repeated pattern is fitted out.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 8 * per_period:
        raise bench.MeasureError(f"a spectrum needs {8 * per_period} samples or more")
    if not np.all(np.isfinite(samples)):
        raise bench.MeasureError("samples hold NaN or infinity")
    count = samples.size

    # settling tail and reference pattern
    # the slow closed-loop pole near the filter zero leaves a tail of a few hundred ps with a time
    # constant near 450 ns. A quartic follows 300 ps of it to within 10 fs over the window, and
    # tones of 2.5 cycles or more in the window (5 MHz and up) still read within 1 dB
    tail = np.polynomial.legendre.legvander(np.linspace(-1, 1, count), 4)[:, 1:]
    pattern = np.eye(per_period)[np.arange(count) % per_period]
    basis = np.hstack([tail, pattern])
    fit, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    rest = samples - basis @ fit

    # windowed, zero-padded spectrum
    window = np.hanning(count)
    size = 16 * 2 ** int(np.ceil(np.log2(count)))
    amplitude = 2 * np.abs(np.fft.rfft(rest * window, size)) / np.sum(window)
    frequency = np.fft.rfftfreq(size, step)

    # local maxima outside the main lobes of the reference harmonics, DC and Nyquist among them
    peak = np.zeros(frequency.size, dtype=bool)
    peak[1:-1] = (amplitude[1:-1] >= amplitude[:-2]) & (amplitude[1:-1] >= amplitude[2:])
    harmonic = 1 / (per_period * step)
    peak &= np.abs(frequency - harmonic * np.round(frequency / harmonic)) >= 2 / (count * step)
    if not np.any(peak):
        raise bench.MeasureError("no spectral peak away from the reference harmonics")
    return frequency[peak], amplitude[peak]


def edge_tone(edges, period=COMPARISON):
    """Largest tone of edge times against a uniform grid: peak deviation (s) and frequency (Hz)."""
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 16 or not np.all(np.isfinite(edges)):
        raise bench.MeasureError("edge tone needs 16 finite edge times or more")
    if np.any(np.diff(edges) <= 0):
        raise bench.MeasureError("edge times do not rise")
    index = np.round((edges - edges[0]) / period)
    if np.any(np.diff(index) != 1):
        raise bench.MeasureError("edges are missing from or extra to the comparison grid")
    frequency, amplitude = spectral_peaks(edges - edges[0] - index * period, period, 2)
    peak = np.argmax(amplitude)
    return float(amplitude[peak]), float(frequency[peak])


def vtune_tone(t, v, kvco, start, stop, phases=VTUNE_PHASES):
    """Largest output spur of a control voltage tone between start and stop: peak amplitude (V),
    frequency (Hz) and modulation index (rad) at gain kvco (Hz/V)."""
    t, v = bench._check(t, v)
    if not kvco > 0:
        raise bench.MeasureError("vtune tone needs a positive gain")
    step = bench.REF_PERIOD / phases
    count = int(round((stop - start) / step))
    if count < 1 or start - step / 2 < t[0] or start + (count - 0.5) * step > t[-1]:
        raise bench.MeasureError("vtune record does not cover the settled window")
    frequency, amplitude = spectral_peaks(interval_means(t, v, start, step, count), step, phases)
    beta = kvco * amplitude / frequency
    peak = np.argmax(beta)
    return float(amplitude[peak]), float(frequency[peak]), float(beta[peak])


def interval_means(t, v, start, step, count):
    """Mean of v over each interval of length step centred on start + k step, from the record's
    trapezoidal integral.

    vtune carries the tank's ripple at the VCO frequency and its second harmonic through the
    varactors. A point sample every 0.5 ns folds that ripple down to the VCO's small offset from
    4.0 GHz, which reads as a low tone; the mean over 0.5 ns, two VCO cycles, has its nulls there.
    """
    integral = np.concatenate(([0.0], np.cumsum(np.diff(t) * (v[1:] + v[:-1]) / 2)))
    edges = start + step * (np.arange(count + 1) - 0.5)
    return np.diff(np.interp(edges, t, integral)) / step


def sampled_ripple(t, v, edges, before=IDLE_BEFORE):
    """Peak-to-peak of v sampled a fixed time before each edge."""
    t, v = bench._check(t, v)
    edges = np.asarray(edges, dtype=float)
    if edges.ndim != 1 or edges.size < 4 or not np.all(np.isfinite(edges)):
        raise bench.MeasureError("ripple needs four finite edge times or more")
    if np.any(np.diff(edges) <= 0):
        raise bench.MeasureError("edge times do not rise")
    times = edges - before
    if times[0] < t[0] or times[-1] > t[-1]:
        raise bench.MeasureError("sampling times fall outside the record")
    return float(np.ptp(np.interp(times, t, v)))


def figures(data, kvco, vdd, window=WINDOW):
    """Largest deterministic tone of the fb edges and of vtune, and the vbp ripple, over the settled window."""
    missing = [name for name in ("time",) + SAVED if name not in data]
    if missing:
        raise bench.MeasureError(f"{', '.join(missing)} not saved")
    t = data["time"]
    start = t[-1] - window
    if start < t[0]:
        raise bench.MeasureError("record is shorter than the settled window")
    feedback = bench.rising(data, "v(xpll.fb)", vdd)
    reference = bench.rising(data, "v(xpll.ref2x)", vdd)

    # edges: phase deviation at the output
    deviation, edges_offset = edge_tone(feedback[feedback >= start])
    edges_beta = 2 * np.pi * bench.VCO_TARGET * deviation

    # vtune: frequency deviation over offset
    _, vtune_offset, vtune_beta = vtune_tone(t, data["v(xpll.vtune)"], kvco, start, t[-1])

    beta, offset = max((edges_beta, edges_offset), (vtune_beta, vtune_offset))
    idle = reference[reference >= start + IDLE_BEFORE]
    return {
        "tone_dbc": spur.index_dbc(beta),
        "tone_edges_dbc": spur.index_dbc(edges_beta),
        "tone_vtune_dbc": spur.index_dbc(vtune_beta),
        "tone_mhz": offset / 1e6,
        "tone_jitter_fs": beta / (2 * np.pi * bench.VCO_TARGET) / np.sqrt(2) * 1e15,
        "vbp_ripple_mv": sampled_ripple(t, data["v(xpll.xcp.vbp)"], idle) * 1e3,
    }
