import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import pllbench  # noqa: E402
import realign_phases as phases  # noqa: E402
from test_model_bench import RelockCorner as Measured  # noqa: E402

VDD = 1.2
STEP = 2e-12
CYCLE = 250e-12
PS = 1e-12


def pulse(t, edges, level=VDD, rise=40e-12, start_high=False):
    """Alternating edges with linear ramps, the first one rising unless start_high."""
    v = np.full_like(t, level if start_high else 0.0)
    for number, edge in enumerate(edges):
        ramp = np.clip((t - edge) / rise + 0.5, 0, 1) * level
        rising = (number % 2 == 0) != start_high
        v = v + ramp if rising else v - ramp
    return v


def record(fb_edge, release=13.1e-9, stop=24e-9):
    t = np.arange(0, stop, STEP)
    ref2x = pulse(t, [1e-9, 5e-9, 9e-9, 13e-9, 17e-9, 21e-9], start_high=True)
    return t, ref2x, pulse(t, [release]), pulse(t, [fb_edge])


# first error

def test_first_error_against_the_edge_after_the_release_edge():
    # released on the edge at 5 ns from the start, so the first comparison is at 21 ns
    found = phases.first_error(*record(21.3e-9), VDD)
    assert found["taken"] == pytest.approx(13e-9, abs=1e-13)
    assert found["error"] == pytest.approx(300 * PS, abs=0.1 * PS)
    early = phases.first_error(*record(20.85e-9), VDD)
    assert early["error"] == pytest.approx(-150 * PS, abs=0.1 * PS)


def test_first_error_fails_without_a_release_or_an_fb_edge():
    t, ref2x, rstb, fb = record(21.3e-9)
    with pytest.raises(pllbench.MeasureError):
        phases.first_error(t, ref2x, np.zeros_like(t), fb, VDD)
    with pytest.raises(pllbench.MeasureError):
        phases.first_error(t, ref2x, rstb, np.zeros_like(t), VDD)
    # fb high before the release
    with pytest.raises(pllbench.MeasureError):
        phases.first_error(t, ref2x, rstb, pulse(t, [3e-9]), VDD)


def test_first_error_fails_when_fb_is_half_a_period_off():
    with pytest.raises(pllbench.MeasureError):
        phases.first_error(*record(25.2e-9, stop=27e-9), VDD)


# clock lag

def test_clock_lag_of_a_known_delay():
    t = np.arange(0, 5e-9, 0.5 * PS)
    main = np.sin(2 * np.pi * 4e9 * t + 0.3)
    for delay in (20 * PS, 230 * PS):
        delayed = np.sin(2 * np.pi * 4e9 * (t - delay) + 0.3)
        assert phases.clock_lag(t, main, delayed, 4.5e-9) == pytest.approx(delay, abs=0.2 * PS)


def test_clock_lag_fails_on_a_drifting_clock():
    t = np.arange(0, 5e-9, 0.5 * PS)
    main = np.sin(2 * np.pi * 4e9 * t)
    drifting = np.sin(2 * np.pi * 4.1e9 * t)
    with pytest.raises(pllbench.MeasureError):
        phases.clock_lag(t, main, drifting, 4.5e-9)


# runt window and release margin

def staircase(delays, decision, runt=()):
    """First fb edges of a delay sweep: a whole cycle later past the decision delay, and two cycles
    later than the early side inside the runt delays."""
    edges = np.where(delays >= decision, CYCLE, 0.0) + 8.4e-9
    for low, high in runt:
        edges[(delays >= low) & (delays <= high)] = 8.4e-9 + 2 * CYCLE
    return edges


def test_margin_of_a_known_window():
    delays = np.arange(0, CYCLE, CYCLE / 64)
    # window from 125 to 136.7 ps; the short way round from zero delay ends at the first point past
    # it, 140.6 ps, which is 109.4 ps or 157.5 degrees back from the next cycle
    edges = staircase(delays, 140 * PS, runt=[(124 * PS, 137 * PS)])
    inside = phases.runt_points(delays, edges)
    assert delays[inside].min() == pytest.approx(125 * PS)
    assert delays[inside].max() == pytest.approx(136.71875 * PS)
    assert phases.release_margin(delays, edges) == pytest.approx(157.5, abs=0.01)


def test_margin_reads_the_window_from_either_side():
    delays = np.arange(0, CYCLE, CYCLE / 64)
    # near the end of the cycle the short way round is through zero
    late = staircase(delays, 230 * PS, runt=[(220 * PS, 228 * PS)])
    assert phases.release_margin(delays, late) == pytest.approx(360 * (250 - 230.46875) / 250, abs=0.01)
    early = staircase(delays, 40 * PS, runt=[(30 * PS, 38 * PS)])
    assert phases.release_margin(delays, early) == pytest.approx(360 * 27.34375 / 250, abs=0.01)


def test_a_window_too_narrow_to_sample_lies_at_the_cycle_step():
    delays = np.arange(0, CYCLE, CYCLE / 16)
    # the divider's clock is advanced by the delay, so the edge falls with it and steps up one cycle
    # between 125 and 140.6 ps, 109.4 ps or 157.5 degrees back from the next cycle
    edges = 8.4e-9 - delays + np.where(delays >= 140 * PS, CYCLE, 0.0)
    assert phases.runt_points(delays, edges).size == 0
    assert phases.release_margin(delays, edges) == pytest.approx(157.5, abs=0.01)
    early = 8.4e-9 - delays + np.where(delays >= 40 * PS, CYCLE, 0.0)
    assert phases.release_margin(delays, early) == pytest.approx(360 * 31.25 / 250, abs=0.01)


def test_a_sweep_without_a_cycle_step_fails():
    delays = np.arange(0, CYCLE, CYCLE / 16)
    with pytest.raises(pllbench.MeasureError):
        phases.release_margin(delays, np.full(delays.size, 8.4e-9))


def test_window_at_zero_delay_gives_no_margin():
    delays = np.arange(0, CYCLE, CYCLE / 16)
    edges = staircase(delays, 30 * PS, runt=[(0, 20 * PS)])
    edges[delays >= 150 * PS] -= CYCLE
    assert phases.release_margin(delays, edges) == 0.0


def test_garbled_sweeps_fail():
    delays = np.arange(0, CYCLE, CYCLE / 16)
    edges = staircase(delays, 140 * PS, runt=[(120 * PS, 130 * PS)])
    with pytest.raises(pllbench.MeasureError):
        phases.release_margin(delays[::-1], edges)
    with pytest.raises(pllbench.MeasureError):
        phases.release_margin(delays, edges[:-1])
    broken = edges.copy()
    broken[3] = np.nan
    with pytest.raises(pllbench.MeasureError):
        phases.release_margin(delays, broken)
    with pytest.raises(pllbench.MeasureError):
        phases.release_margin(delays + CYCLE / 2, edges)


# refinement

def test_phase_refinement_rule():
    # 30 ps is a continuous move, -220 ps a wrap of one cycle, +500 ps a runt, -130 ps a metastable point
    assert not phases.phase_needs(30 * PS)
    assert not phases.phase_needs(-220 * PS)
    assert not phases.phase_needs(290 * PS)
    assert phases.phase_needs(500 * PS)
    assert phases.phase_needs(-500 * PS)
    assert phases.phase_needs(-130 * PS)
    assert phases.phase_needs(130 * PS)


def test_refinement_bisects_only_flagged_pairs_and_wraps():
    positions = [0.0, 45.0, 90.0, 135.0, 180.0, 225.0, 270.0, 315.0]
    errors = np.array([0, 31, 62, 593, 124, 155, -64, -33]) * PS
    middles = phases.to_refine(errors, positions, 360.0, 2.0, phases.phase_needs)
    # 62 -> 593 and 593 -> 124 are runt steps; 155 -> -64 is a wrap; -33 -> 0 closes the circle
    assert middles == [112.5, 157.5]
    wrapped = phases.to_refine(np.array([0, 0, 0, 500]) * PS, [0.0, 90.0, 180.0, 270.0], 360.0, 2.0, phases.phase_needs)
    assert wrapped == [225.0, 315.0]


def test_refinement_stops_at_the_finest_spacing():
    middles = phases.to_refine(np.array([0, 500]) * PS, [10.0, 11.5], 360.0, 2.0, phases.phase_needs)
    assert middles == [190.75]


def test_refinement_fails_on_garbled_input():
    with pytest.raises(pllbench.MeasureError):
        phases.to_refine(np.array([0, 1]) * PS, [10.0, 5.0], 360.0, 2.0, phases.phase_needs)
    with pytest.raises(pllbench.MeasureError):
        phases.to_refine(np.array([0, np.nan]) * PS, [0.0, 5.0], 360.0, 2.0, phases.phase_needs)
    with pytest.raises(pllbench.MeasureError):
        phases.to_refine(np.array([0.0]), [0.0], 360.0, 2.0, phases.phase_needs)


# worst magnitude

def test_worst_magnitude_in_both_orders():
    assert phases.worst_magnitude(np.array([120, -280]) * PS) == pytest.approx(280 * PS)
    assert phases.worst_magnitude(np.array([-280, 120]) * PS) == pytest.approx(280 * PS)
    assert phases.worst_magnitude(np.array([-120, 280]) * PS) == pytest.approx(280 * PS)
    assert phases.worst_magnitude(np.array([280, -120]) * PS) == pytest.approx(280 * PS)


def test_worst_magnitude_fails_on_garbled_errors():
    with pytest.raises(pllbench.MeasureError):
        phases.worst_magnitude(np.array([]))
    with pytest.raises(pllbench.MeasureError):
        phases.worst_magnitude(np.array([10e-12, np.inf]))


# relock from the sweep

def test_relock_starts_from_the_latest_and_the_earliest_error(monkeypatch):
    taken = []

    def times(corner, late, early, waits=None):
        taken.append((late, early))
        return {"relock_late_us": late * 1e9, "relock_early_us": -early * 1e9, "relock_us": max(late, -early) * 1e9}

    monkeypatch.setattr(phases.model_bench, "relock_times", times)
    errors = np.array([-127.8, 35.0, 609.6, 480.2, -60.0]) * PS
    for order in (errors, errors[::-1]):
        out = phases.relock_figures(Measured(), order)
        assert out["relock_from_late_ps"] == pytest.approx(609.6)
        assert out["relock_from_early_ps"] == pytest.approx(-127.8)
        assert out["relock_us"] == pytest.approx(0.6096)
    assert taken[0] == taken[1] == pytest.approx((609.6 * PS, -127.8 * PS))


def test_relock_from_the_sweep_grows_with_the_latest_error():
    waits = phases.sequence.read_waits(Path(__file__).resolve().parents[1] / "tests" / "cases" / "rtl")
    near = phases.relock_figures(Measured(), np.array([-40, 60, 146]) * PS, waits)
    runt = phases.relock_figures(Measured(), np.array([-40, 60, 609.6]) * PS, waits)
    assert runt["relock_us"] == runt["relock_late_us"] > near["relock_us"]
    assert near["relock_early_us"] == pytest.approx(runt["relock_early_us"])
    early = phases.relock_figures(Measured(), np.array([-609.6, 60, 40]) * PS, waits)
    assert early["relock_us"] == early["relock_early_us"] > early["relock_late_us"]


@pytest.mark.parametrize("errors", [[], None, [10e-12], [10e-12, float("nan")], ["late", 10e-12]])
def test_relock_from_a_missing_or_garbled_sweep_fails(errors):
    with pytest.raises(phases.search.RealignError):
        phases.relock_figures(Measured(), errors)


# sampler window

def test_sampler_deck_stops_before_the_decisions_and_prints_the_window():
    text = phases.sampler_deck({"header": "h.lib", "netlist": "n.sp"})
    assert ".include h.lib" in text and ".include n.sp" in text
    assert "let edges[n] = (st[0] + st[1]) / 2" in text
    assert "alterparam o1" not in text and "window_early_ps" not in text
    assert text.rstrip().endswith(".end")
    assert "echo window_w = $&window_w" in text


def test_sampler_deck_without_a_window_search_fails(tmp_path):
    deck = tmp_path / "sampler.sp"
    deck.write_text("sampler\n.control\ntran 2p 10n\n.endc\n.end\n")
    with pytest.raises(pllbench.BenchError):
        phases.sampler_deck({"header": "h", "netlist": "n"}, deck)


# ngspice slots

def test_slot_count_reads_a_count_and_refuses_garble(monkeypatch):
    monkeypatch.setenv("NGSPICE_SLOTS", "3")
    assert pllbench.slot_count() == 3
    for text in ("0", "two", "-1", ""):
        monkeypatch.setenv("NGSPICE_SLOTS", text)
        with pytest.raises(pllbench.BenchError):
            pllbench.slot_count()


def test_a_run_waits_while_every_slot_is_held(monkeypatch, tmp_path):
    import threading

    monkeypatch.setenv("NGSPICE_SLOTS", "2")
    monkeypatch.setattr(pllbench, "SLOT_POLL", 0.01)
    got = []

    def third():
        with pllbench.core_slot(tmp_path) as index:
            got.append(index)

    with pllbench.core_slot(tmp_path) as first, pllbench.core_slot(tmp_path) as second:
        assert {first, second} == {0, 1}
        waiting = threading.Thread(target=third)
        waiting.start()
        waiting.join(0.3)
        assert got == [] and waiting.is_alive()
    waiting.join(5)
    assert got in ([0], [1])


# drive and load of the pll

def test_reference_edges_double_onto_the_release_edge():
    rise, fall = 517.6 * PS, 473.4 * PS
    release = 13.025e-9
    edges = phases.reference_edges((rise, fall), release, 25.2e-9)
    doubled = [time + (rise if level else fall) for time, level in edges]
    assert [level for _, level in edges] == [1, 0, 1, 0]
    assert doubled[1:] == pytest.approx([release - 8e-9, release, release + 8e-9], abs=1e-15)
    assert doubled[0] == pytest.approx(release - 12e-9)
    # swapped delays move the edges the other way
    swapped = phases.reference_edges((fall, rise), release, 25.2e-9)
    assert swapped[2][0] - edges[2][0] == pytest.approx(rise - fall)


@pytest.mark.parametrize("doubler", [(0.0, 470 * PS), (520 * PS, -1 * PS), (5e-9, 470 * PS)])
def test_implausible_doubler_delays_fail(doubler):
    with pytest.raises(pllbench.MeasureError):
        phases.reference_edges(doubler, 13.025e-9, 25.2e-9)


def test_product_deck_drives_ref2x_from_the_doubler_and_loads_fb():
    env = {"vdd": 1.14, "header": "h", "netlist": "n"}
    plain = phases.phase_deck(env, 5, 151.2)
    pll = phases.phase_deck(env, 5, 151.2, doubler=(517.6 * PS, 473.4 * PS))
    assert "xdbl ref_t ref2x vdd 0 doubler" in pll and "vref2x" not in pll
    assert "xpfd ref2x fb rstb_pfd" in pll and "cload_pfd" not in pll
    assert "vref2x ref2x_src" in plain and "xdbl" not in plain and "xpfd" not in plain
    assert "v(xdiv2.runp)" in plain and "v(xdiv2.runp)" in pll


def test_drive_offset_of_known_parts():
    ideal = [(91.8 * PS, 7944.0 * PS), (92.0 * PS, 7943.0 * PS)]
    product = [(108.1 * PS, 7955.0 * PS), (108.3 * PS, 7954.4 * PS)]
    offset, release, divider, spread = phases.drive_offset(ideal, product)
    assert release == pytest.approx(16.3 * PS)
    assert divider == pytest.approx(11.4 * PS)
    assert offset == pytest.approx(27.7 * PS)
    assert spread == pytest.approx(0.4 * PS)
    # the larger offset is taken from either pair
    assert phases.drive_offset(ideal[::-1], product[::-1])[0] == pytest.approx(27.7 * PS)
    late = [(108.1 * PS, 7962.0 * PS), (108.3 * PS, 7954.4 * PS)]
    assert phases.drive_offset(ideal, late)[0] == pytest.approx(34.3 * PS)
    assert phases.drive_offset(ideal[::-1], late[::-1])[0] == pytest.approx(34.3 * PS)


def test_drive_offset_leaves_out_a_runt_pair_in_either_order():
    ideal = [(91.8 * PS, 7944.0 * PS), (92.0 * PS, 7943.0 * PS)]
    product = [(108.1 * PS, 7955.0 * PS), (108.3 * PS, 8560.0 * PS)]
    assert phases.drive_offset(ideal, product)[0] == pytest.approx(27.3 * PS)
    assert phases.drive_offset(ideal[::-1], product[::-1])[0] == pytest.approx(27.3 * PS)
    with pytest.raises(pllbench.MeasureError):
        phases.drive_offset(ideal, [(108.1 * PS, 8555.0 * PS), (108.3 * PS, 8560.0 * PS)])


def test_drive_offset_fails_on_disagreeing_or_garbled_pairs():
    ideal = [(91.8 * PS, 7944.0 * PS), (92.0 * PS, 7943.0 * PS)]
    with pytest.raises(pllbench.MeasureError):
        phases.drive_offset(ideal, [(108.1 * PS, 7955.0 * PS), (108.3 * PS, 7974.0 * PS)])
    with pytest.raises(pllbench.MeasureError):
        phases.drive_offset(ideal, ideal[:1])
    with pytest.raises(pllbench.MeasureError):
        phases.drive_offset([], [])
    with pytest.raises(pllbench.MeasureError):
        phases.drive_offset(ideal, [(108.1 * PS, float("nan")), (108.3 * PS, 7954.4 * PS)])


def test_first_crossing_takes_either_direction_after_the_time():
    t = np.arange(0, 4e-9, 1e-12)
    falling = 0.3 - 0.6 * np.clip((t - 2e-9) / 100e-12, 0, 1)
    assert phases.first_crossing(t, falling, 1e-9) == pytest.approx(2.05e-9, abs=2e-12)
    rising = -falling
    assert phases.first_crossing(t, rising, 1e-9) == pytest.approx(2.05e-9, abs=2e-12)
    with pytest.raises(pllbench.MeasureError):
        phases.first_crossing(t, falling, 3e-9)


# the end of a run

@pytest.mark.parametrize("delay", [None, 30 * PS])
def test_a_run_stops_at_its_first_fb_edge_after_the_compared_ref2x_edge(delay):
    deck = phases.phase_deck({"vdd": 1.14, "header": "h", "netlist": "n"}, 3, 90.0, delay)
    assert phases.RELEASE_EDGE == pytest.approx(13.025e-9)
    stop = next(line for line in deck.splitlines() if line.startswith("stop when"))
    words = stop.split()
    assert words[2:5] == ["v(fb)", ">", "0.57"]
    # after the ref2x edge one period after the release, the edge that the first fb edge is compared with
    assert float(words[-1]) == pytest.approx(13.025e-9 + 8e-9 + 0.1e-9)
    tran = next(line for line in deck.splitlines() if line.startswith("tran "))
    assert float(tran.split()[2]) == pytest.approx(13.025e-9 + 12.2e-9)
    assert deck.index(stop) < deck.index(tran)


# the staged code search

def linear_errors(centre, cycle=CYCLE):
    """First errors that fall one cycle over the tank phase, with the code's centre at phase 0 and
    one cycle (250 ps) a code."""
    def errors_at(code, wanted):
        return [centre - code * cycle - phase / 360 * cycle for phase in wanted]
    return errors_at


def counted(errors_at):
    calls = []

    def wrapped(code, wanted):
        calls.append((code, tuple(wanted)))
        return errors_at(code, wanted)
    return wrapped, calls


@pytest.mark.parametrize("centre", [1183 * PS, 1290 * PS, 60 * PS, 1900 * PS, 380 * PS])
def test_staged_search_picks_the_code_of_the_search_on_every_phase(centre):
    from model import realign as search
    errors_at, calls = counted(linear_errors(centre))
    code, coarse, full = phases.staged_search(errors_at, 3, 4, 110 * PS)
    whole, _ = search.calibrate(lambda c: linear_errors(centre)(c, phases.PHASES), 3, 4, window=110 * PS)
    assert code == whole
    # only the last two codes of the coarse search are read at every phase
    assert {c for c, wanted in calls if wanted == phases.PHASES} <= {t.code for t in coarse[-2:]} | {t.code for t in full}
    assert len({c for c, wanted in calls if wanted == phases.PHASES}) <= 3


def test_staged_search_reads_a_long_walk_at_two_phases():
    errors_at, calls = counted(linear_errors(1290 * PS + 3 * 250 * PS))
    code, coarse, full = phases.staged_search(errors_at, 0, 7, 110 * PS)
    assert [t.code for t in coarse] == [0, 1, 2, 3, 4, 5, 6, 7][:len(coarse)]
    assert len(coarse) >= 4
    assert all(wanted == phases.COARSE_PHASES for c, wanted in calls[:len(coarse)])
    assert [t.code for t in full][0] == coarse[-2].code


def test_staged_search_keeps_the_search_limits():
    # late at every code: the search runs to its move limit and stops there in both stages
    errors_at, _ = counted(lambda code, wanted: [1e-9] * len(wanted))
    code, coarse, full = phases.staged_search(errors_at, 3, 2, 110 * PS)
    assert [t.code for t in coarse] == [3, 4, 5]
    assert [t.code for t in full] == [4, 5] and code == 5
