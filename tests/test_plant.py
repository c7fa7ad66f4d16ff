import numpy as np
import pytest

from model.plant import Plant, PlantParameters, trim_shift, vco_frequency

HELD = dict(en=1, hold=1, preset=0, wake=1, band=8, duty=0, win_en=0)
CLOSED = dict(en=1, hold=0, preset=0, wake=1, band=8, duty=0, win_en=0)


def exact_bands(frequency=4.0e9):
    return frequency + (np.arange(16) - 8) * 42e6


def run(plant, until, controls):
    outputs = []
    while plant.next_time() < until:
        outputs.append((plant.t, plant.step(controls)))
    return outputs


def test_frequency_of_band_and_vtune():
    p = PlantParameters()
    assert vco_frequency(p, 8, 0.6) == pytest.approx(3.650e9 + 8 * 0.632e9 / 15)
    assert vco_frequency(p, 8, 0.7) - vco_frequency(p, 8, 0.6) == pytest.approx(15e6)
    assert vco_frequency(p, 15, 1.2) == vco_frequency(p, 15, 0.9)
    assert vco_frequency(p, 0, 0.0) == vco_frequency(p, 0, 0.3)


def test_band_outside_the_bank_fails():
    with pytest.raises(ValueError):
        vco_frequency(PlantParameters(), 16, 0.6)


def test_trim_polarity():
    p = PlantParameters()
    assert trim_shift(p, 0x80 | 40) == pytest.approx(300e-12)
    assert trim_shift(p, 40) == pytest.approx(-300e-12)
    assert trim_shift(p, 0x80) == 0


@pytest.mark.parametrize("duty, early_rise, early_fall", [(0.4, 1, 0), (0.6, 0, 1)])
def test_early_sign_at_zero_mean_phase(duty, early_rise, early_fall):
    # release on a rising comparison puts the fb edges midway between the ref2x edges
    offset = (duty - 0.5) * 8e-9
    p = PlantParameters(ref_duty=duty, band_frequency=exact_bands(), wake_offset=offset, static_offset=0.0)
    plant = Plant(p)
    run(plant, 1e-6, HELD)
    assert plant.outputs["early_r"] == early_rise
    assert plant.outputs["early_f"] == early_fall
    errors = [(side, error) for _, side, error in plant.errors[-8:]]
    rise = np.mean([e for s, e in errors if s == "r"])
    fall = np.mean([e for s, e in errors if s == "f"])
    assert rise + fall == pytest.approx(0, abs=1e-12)
    assert abs(rise) == pytest.approx(abs(offset), abs=1e-12)
    assert plant.outputs["inwin"] == 0


@pytest.mark.parametrize("frequency, counts", [(4.0e9, {256}), (4.1e9, {262, 263})])
def test_count_over_128_reference_cycles(frequency, counts):
    plant = Plant(PlantParameters(band_frequency=exact_bands(frequency)))
    run(plant, 100.5e-9, HELD)
    start = plant.fb_rises
    run(plant, 100.5e-9 + 128 * 16e-9, HELD)
    assert plant.fb_rises - start in counts


def test_loop_settles_at_the_static_offset():
    p = PlantParameters()
    plant = Plant(p)
    run(plant, 0.5e-6, dict(CLOSED, hold=1, preset=1))
    run(plant, 4.5e-6, CLOSED)
    last = [error for _, _, error in plant.errors[-16:]]
    assert np.allclose(last, p.static_offset, atol=3e-12)
    assert plant.v2 == pytest.approx(0.6 + (4.0e9 - vco_frequency(p, 8, 0.6)) / p.kvco, abs=2e-3)
    assert plant.outputs["inwin"] == 1


def test_hold_freezes_and_preset_restores_vtune():
    plant = Plant(PlantParameters())
    plant.v1 = plant.v2 = 0.8
    run(plant, 1e-6, HELD)
    assert plant.v2 == pytest.approx(0.8)
    run(plant, 2e-6, dict(HELD, preset=1))
    assert plant.v2 == pytest.approx(0.6, abs=1e-3)


def test_stopped_reference_gives_dn_late():
    plant = Plant(PlantParameters())
    run(plant, 0.5e-6, dict(CLOSED, hold=1, preset=1))
    run(plant, 4.5e-6, CLOSED)
    assert plant.outputs["dn_late"] == 0
    plant.stop_reference(plant.t + 1e-9)
    late = None
    while late is None:
        if plant.step(CLOSED).get("dn_late") == 1:
            late = plant.t
    assert 0 < late - plant.first_missing_edge < 8e-9
    assert plant.running


def test_standby_stops_fb():
    plant = Plant(PlantParameters())
    run(plant, 1e-6, HELD)
    rises = plant.fb_rises
    run(plant, 2e-6, dict(HELD, en=0, wake=0))
    assert plant.fb_rises == rises
    assert plant.outputs["fb"] == 0


def test_window_flags():
    plant = Plant(PlantParameters())
    plant.v1 = plant.v2 = 0.85
    run(plant, 0.2e-6, dict(HELD, win_en=1))
    assert (plant.outputs["win_lo"], plant.outputs["win_hi"]) == (0, 1)
    plant.v1 = plant.v2 = 0.35
    run(plant, 0.4e-6, dict(HELD, win_en=1))
    assert (plant.outputs["win_lo"], plant.outputs["win_hi"]) == (1, 0)


def reference_edges(plant, until, controls):
    edges = []
    while plant.next_time() < until:
        level = plant.step(controls).get("ref_clk")
        if level is not None:
            edges.append((plant.t, level))
    return edges


@pytest.mark.parametrize("stop_phase", [2e-9, 12e-9])
def test_reference_comes_back_with_a_rising_edge(stop_phase):
    plant = Plant(PlantParameters())
    run(plant, 1e-6, HELD)
    plant.stop_reference(63 * 16e-9 + stop_phase)
    run(plant, 2e-6, HELD)
    stopped_level = plant.outputs["ref_clk"]
    assert stopped_level == (1 if stop_phase < 8e-9 else 0)
    compared = len(plant.errors)
    start = 2e-6 + 5e-9
    plant.start_reference(start)
    edges = reference_edges(plant, 2.1e-6, HELD)
    rises = [t for t, level in edges if level == 1]
    falls = [t for t, level in edges if level == 0]
    assert rises[0] == pytest.approx(start)
    assert np.allclose(np.diff(rises), 16e-9)
    assert falls[-1] - rises[-1] == pytest.approx(8e-9) or rises[-1] - falls[-1] == pytest.approx(8e-9)
    assert (edges[0][1] == 0) == (stopped_level == 1)
    assert len(plant.errors) - compared == 2 * len(rises)


def test_reference_start_refused_while_running_or_in_the_past():
    plant = Plant(PlantParameters())
    run(plant, 0.1e-6, HELD)
    with pytest.raises(ValueError):
        plant.start_reference(0.2e-6)
    plant.stop_reference(0.1e-6)
    run(plant, 0.3e-6, HELD)
    with pytest.raises(ValueError):
        plant.start_reference(0.2e-6)


@pytest.mark.parametrize("count", [1, 3])
def test_dropped_pulses_keep_the_reference_phase(count):
    plant = Plant(PlantParameters())
    edges = reference_edges(plant, 1e-6, HELD)
    missing = plant.drop_pulses(count)
    edges += reference_edges(plant, 2e-6, HELD)
    rises = [t for t, level in edges if level == 1]
    gaps = np.diff(rises)
    cycles = np.array(rises) / 16e-9
    assert np.sum(np.abs(gaps - 16e-9) > 1e-12) == 1
    assert gaps.max() == pytest.approx((count + 1) * 16e-9)
    assert np.allclose(cycles, np.round(cycles), atol=1e-6)
    assert missing == pytest.approx(rises[np.argmax(gaps)] + 16e-9 + 1.5e-9)


def test_drop_refused_without_a_reference():
    plant = Plant(PlantParameters())
    run(plant, 0.1e-6, HELD)
    with pytest.raises(ValueError):
        plant.drop_pulses(0)
    plant.stop_reference(plant.t + 1e-9)
    with pytest.raises(ValueError):
        plant.drop_pulses(1)


def released_plant(**settings):
    plant = Plant(PlantParameters(band_frequency=exact_bands(), **settings))
    run(plant, 0.2e-6, dict(HELD, wake=0))
    return plant


def test_release_on_the_third_ref2x_edge_after_wake():
    plant = released_plant()
    start = plant.t
    run(plant, start + 0.1e-6, HELD)
    compares = [t for t, _, _ in plant.errors if t > start]
    assert plant.releases == [pytest.approx(compares[2])]


@pytest.mark.parametrize("code, expected", [(1, 922e-12), (5, -78e-12), (0, 1172e-12)])
def test_release_code_moves_the_first_edge(code, expected):
    plant = released_plant(release_error=922e-12)
    run(plant, plant.t + 0.1e-6, dict(HELD, rel=code))
    first = [e for t, _, e in plant.errors if t > plant.releases[0] and np.isfinite(e)][0]
    assert plant.release_errors == [pytest.approx(expected)]
    assert first == pytest.approx(expected, abs=2e-12)


def test_release_phase_spreads_over_one_vco_cycle():
    plant = Plant(PlantParameters(release_error=209e-12, phase_spread=250e-12))
    for _ in range(200):
        run(plant, plant.t + 0.05e-6, dict(HELD, wake=0))
        run(plant, plant.t + 0.05e-6, HELD)
    errors = np.array(plant.release_errors)
    assert errors.size == 200
    assert errors.min() >= 209e-12 - 125e-12 and errors.max() < 209e-12 + 125e-12
    assert errors.max() - errors.min() > 230e-12
    assert np.mean(errors) == pytest.approx(209e-12, abs=20e-12)
    again = Plant(PlantParameters(release_error=209e-12, phase_spread=250e-12))
    run(again, 0.05e-6, dict(HELD, wake=0))
    run(again, 0.1e-6, HELD)
    assert again.release_errors[0] == plant.release_errors[0]


def test_sampler_outputs_move_on_the_falling_trimmed_edge():
    # a 48 % reference with the mean phase at zero puts the rising comparison early and the falling one late
    p = PlantParameters(ref_duty=0.48, band_frequency=exact_bands(), static_offset=0.0, wake_offset=-0.16e-9)
    plant = Plant(p)
    changes = []
    while plant.next_time() < 1e-6:
        step = plant.step(HELD)
        if "early_r" in step:
            changes.append((plant.t, step))
    rise = [e for _, s, e in plant.errors if s == "r"][-1]
    fall = [e for _, s, e in plant.errors if s == "f"][-1]
    assert (rise, fall) == (pytest.approx(-0.16e-9, abs=2e-12), pytest.approx(0.16e-9, abs=2e-12))
    assert plant.outputs["early_r"] == 1 and plant.outputs["early_f"] == 0
    assert plant.outputs["inwin"] == 0
    t, _ = changes[-1]
    assert (t % 16e-9) == pytest.approx(0.48 * 16e-9 + p.clock_to_q, abs=1e-12)
