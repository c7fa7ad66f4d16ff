import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import pllbench  # noqa: E402
import tones  # noqa: E402

F_OUT = 4.0e9
KVCO = 173e6
END = 1.4e-6


def edge_dbc(deviation):
    return 20 * np.log10(np.pi * F_OUT * deviation)


def edge_times(tone=0.0, offset=10.5e6, count=64):
    """Comparison grid with a settling tail, a 62.5 MHz alternation and one tone (peak, s)."""
    k = np.arange(count)
    t = k * tones.COMPARISON
    return (0.9e-6 + t + 150e-12 * np.exp(-t / 450e-9) + 10e-12 * (-1) ** k
            + tone * np.sin(2 * np.pi * offset * t + 0.4))


def vtune_record(tone=0.0, offset=10.5e6, start=0.6e-6, stop=END):
    """vtune on uneven steps: settling tail, pump kicks at 125 MHz, a 62.5 MHz alternation and one tone (peak, V)."""
    count = int((stop - start) / 20e-12)
    t = start + np.cumsum(np.full(count, (stop - start) / count) * (1 + 0.4 * np.sin(np.arange(count))))
    t *= (stop - start) / (t[-1] - start)
    t += start - t[0]
    phase = (t % 8e-9) / 8e-9
    kick = 1e-3 * np.exp(-phase / 0.05)
    v = (0.6 + 20e-3 * np.exp(-(t - start) / 450e-9) + kick + 0.3e-3 * np.sign(np.sin(2 * np.pi * 62.5e6 * t))
         + tone * np.sin(2 * np.pi * offset * t + 1.1))
    return t, v


def test_edge_tone_reads_its_amplitude_and_frequency():
    for offset in (10.5e6, 27e6):
        deviation, frequency = tones.edge_tone(edge_times(0.5e-12, offset))
        assert edge_dbc(deviation) == pytest.approx(edge_dbc(0.5e-12), abs=1.0)
        assert frequency == pytest.approx(offset, abs=0.15e6)


def test_edge_tone_doubles_with_its_amplitude():
    single, _ = tones.edge_tone(edge_times(0.4e-12))
    double, _ = tones.edge_tone(edge_times(0.8e-12))
    assert edge_dbc(double) - edge_dbc(single) == pytest.approx(6.02, abs=0.1)


def test_settling_and_alternation_alone_read_far_below_the_limit():
    deviation, _ = tones.edge_tone(edge_times())
    assert edge_dbc(deviation) < -80


def test_edges_off_the_grid_fail():
    edges = edge_times()
    for bad in (np.delete(edges, 30), edges[:10], np.where(np.arange(64) == 5, np.nan, edges), edges[::-1]):
        with pytest.raises(pllbench.MeasureError):
            tones.edge_tone(bad)


def test_vtune_tone_reads_its_spur():
    # 173 MHz/V and 3.2 mV at 10.5 MHz: 20 log10(173e6 * 3.2e-3 / 10.5e6 / 2) = -31.6 dBc
    t, v = vtune_record(3.2e-3)
    amplitude, frequency, beta = tones.vtune_tone(t, v, KVCO, END - tones.WINDOW, END)
    assert amplitude * 1e3 == pytest.approx(3.2, rel=0.05)
    assert frequency == pytest.approx(10.5e6, abs=0.15e6)
    assert 20 * np.log10(beta / 2) == pytest.approx(-31.6, abs=1.0)


def test_vtune_tone_scales_with_amplitude_and_gain():
    t, v = vtune_record(0.2e-3, 21e6)
    _, _, single = tones.vtune_tone(t, v, KVCO, END - tones.WINDOW, END)
    _, _, gain = tones.vtune_tone(t, v, 2 * KVCO, END - tones.WINDOW, END)
    t, v = vtune_record(0.4e-3, 21e6)
    _, _, double = tones.vtune_tone(t, v, KVCO, END - tones.WINDOW, END)
    assert 20 * np.log10(double / single) == pytest.approx(6.02, abs=0.1)
    assert 20 * np.log10(gain / single) == pytest.approx(6.02, abs=0.01)


def test_vtune_ripple_and_settling_alone_read_far_below_the_limit():
    t, v = vtune_record()
    _, _, beta = tones.vtune_tone(t, v, KVCO, END - tones.WINDOW, END)
    assert 20 * np.log10(beta / 2) < -80


def test_vtune_record_that_misses_the_window_fails():
    t, v = vtune_record()
    with pytest.raises(pllbench.MeasureError):
        tones.vtune_tone(t, v, KVCO, 0.5e-6, END)
    with pytest.raises(pllbench.MeasureError):
        tones.vtune_tone(t, v, 0.0, END - tones.WINDOW, END)
    with pytest.raises(pllbench.MeasureError):
        tones.vtune_tone(t, np.where(t > 1e-6, np.nan, v), KVCO, END - tones.WINDOW, END)
    with pytest.raises(pllbench.MeasureError):
        tones.vtune_tone(t[::-1], v, KVCO, END - tones.WINDOW, END)


def test_ripple_reads_a_sampled_square_wave_and_misses_the_pump_kicks():
    edges = 100e-9 + np.arange(60) * 8e-9
    t = np.arange(0, 700e-9, 10e-12)
    square = 0.5 + 0.4e-3 * np.sign(np.sin(2 * np.pi * t / 96e-9 + 0.3))
    # 10 mV kicks while the pump acts after each edge
    after = (t[:, None] - edges[None, :])
    kicks = 10e-3 * np.any((after >= 0) & (after < 0.5e-9), axis=1)
    assert tones.sampled_ripple(t, square + kicks, edges) * 1e3 == pytest.approx(0.8, abs=1e-6)


def test_ripple_of_a_garbled_record_fails():
    edges = 100e-9 + np.arange(60) * 8e-9
    t = np.arange(0, 700e-9, 10e-12)
    v = np.full_like(t, 0.5)
    for bad_t, bad_v, bad_edges in ((t, v, edges[:3]), (t, v, edges + 200e-9), (t, v, edges[::-1]),
                                    (t, np.where(t > 3e-7, np.nan, v), edges), (t[::-1], v, edges)):
        with pytest.raises(pllbench.MeasureError):
            tones.sampled_ripple(bad_t, bad_v, bad_edges)


def loop_record(edge_tone=0.0, vtune_tone=0.0, vdd=1.2):
    """ref2x, fb, vtune and vbp of a settled loop, edges exact on linear ramps."""
    reference = 2e-9 + np.arange(int(END / 8e-9) - 1) * 8e-9
    feedback = reference + 20e-12 + edge_tone * np.sin(2 * np.pi * 10.5e6 * reference)
    corners = [np.concatenate([edges - 50e-12, edges + 50e-12, edges + 3e-9, edges + 3.1e-9])
               for edges in (reference, feedback)]
    t = np.unique(np.concatenate(corners + [np.arange(0, END, 0.1e-9), [END]]))

    def pulses(edges):
        x = np.sort(np.concatenate([edges - 50e-12, edges + 50e-12, edges + 3e-9, edges + 3.1e-9]))
        y = np.tile([0.0, vdd, vdd, 0.0], edges.size)
        return np.interp(t, x, y)

    vtune = 0.6 + vtune_tone * np.sin(2 * np.pi * 23e6 * t)
    vbp = 0.45 + 0.2e-3 * np.sign(np.sin(2 * np.pi * t / 80e-9 + 0.3))
    return {"time": t, "v(xpll.ref2x)": pulses(reference), "v(xpll.fb)": pulses(feedback),
            "v(xpll.vtune)": vtune, "v(xpll.xcp.vbp)": vbp}


def test_figures_take_the_larger_tone_in_either_order():
    # 1 ps at 10.5 MHz on the edges is -38.0 dBc; 1 mV at 23 MHz on vtune is -48.5 dBc
    edges_first = tones.figures(loop_record(1e-12, 1e-3), KVCO, 1.2)
    assert edges_first["tone_edges_dbc"] == pytest.approx(-38.0, abs=1.0)
    assert edges_first["tone_vtune_dbc"] == pytest.approx(-48.5, abs=1.0)
    assert edges_first["tone_dbc"] == edges_first["tone_edges_dbc"]
    assert edges_first["tone_mhz"] == pytest.approx(10.5, abs=0.15)
    assert edges_first["tone_jitter_fs"] == pytest.approx(1e3 / np.sqrt(2), rel=0.05)
    assert edges_first["vbp_ripple_mv"] == pytest.approx(0.4, abs=1e-6)

    # 0.1 ps on the edges is -58.0 dBc; 10 mV on vtune is -28.5 dBc, 2.7 ps of peak deviation
    vtune_first = tones.figures(loop_record(0.1e-12, 10e-3), KVCO, 1.2)
    assert vtune_first["tone_dbc"] == vtune_first["tone_vtune_dbc"]
    assert vtune_first["tone_dbc"] == pytest.approx(-28.5, abs=1.0)
    assert vtune_first["tone_mhz"] == pytest.approx(23.0, abs=0.15)
    deviation = KVCO * 10e-3 / 23e6 / (2 * np.pi * F_OUT)
    assert vtune_first["tone_jitter_fs"] == pytest.approx(deviation / np.sqrt(2) * 1e15, rel=0.05)


def test_figures_without_the_pump_nodes_fail():
    data = loop_record()
    del data["v(xpll.xcp.vbp)"]
    with pytest.raises(pllbench.MeasureError):
        tones.figures(data, KVCO, 1.2)


def tank_record(tone=0.0, offset=10.5e6, start=0.85e-6, stop=END, ripple=1e-3):
    """vtune on 2.5 ps steps with the tank's ripple at 4.0021 GHz and its second harmonic, a
    settling tail, pump kicks and one tone (peak, V)."""
    t = np.arange(start, stop + 1e-15, 2.5e-12)
    f_vco = 4.0021e9
    phase = (t % 8e-9) / 8e-9
    v = (0.6 + 5e-3 * np.exp(-(t - start) / 450e-9) + 1e-3 * np.exp(-phase / 0.05)
         + ripple * np.sin(2 * np.pi * f_vco * t) + ripple / 2 * np.sin(4 * np.pi * f_vco * t + 0.3)
         + tone * np.sin(2 * np.pi * offset * t + 1.1))
    return t, v


def test_vtune_tone_ignores_the_tank_ripple():
    # a point sample every 0.5 ns, as the measurement once took, reads this record at -44.1 dBc near 4.5 MHz
    t, v = tank_record()
    _, _, beta = tones.vtune_tone(t, v, KVCO, END - tones.WINDOW, END)
    assert 20 * np.log10(beta / 2) < -80


def test_vtune_tone_reads_its_spur_through_the_tank_ripple():
    t, v = tank_record(0.2e-3)
    amplitude, frequency, _ = tones.vtune_tone(t, v, KVCO, END - tones.WINDOW, END)
    assert amplitude * 1e3 == pytest.approx(0.2, rel=0.05)
    assert frequency == pytest.approx(10.5e6, abs=0.15e6)


def test_interval_means_known_answers():
    t = np.linspace(0.0, 100e-9, 40001)
    # a ramp's mean is its value at the centre, and whole cycles of 4.0 GHz average out
    centres = 10e-9 + 0.5e-9 * np.arange(20)
    assert tones.interval_means(t, 3.0 * t, 10e-9, 0.5e-9, 20) == pytest.approx(3.0 * centres, rel=1e-9)
    ripple = tones.interval_means(t, 1e-3 * np.sin(2 * np.pi * 4e9 * t), 10e-9, 0.5e-9, 20)
    assert np.max(np.abs(ripple)) < 1e-6
    # a unit step at 20 ns: the interval centred on it reads one half, its neighbours 0 and 1
    step = tones.interval_means(t, (t >= 20e-9).astype(float), 19.5e-9, 0.5e-9, 3)
    assert step == pytest.approx([0.0, 0.5, 1.0], abs=5e-3)


def test_vtune_record_that_ends_inside_the_window_fails():
    t, v = tank_record(stop=END - 1e-9)
    with pytest.raises(pllbench.MeasureError):
        tones.vtune_tone(t, v, KVCO, END - tones.WINDOW, END)
