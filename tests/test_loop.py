import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import pllbench  # noqa: E402


def loop_record(t, reference, feedback, vdd):
    """ref2x and fb as 1 ns pulses rising at the given edges."""
    def pulses(edges):
        v = np.zeros_like(t)
        for edge in edges:
            v[(t >= edge) & (t < edge + 1e-9)] = vdd
        return v

    return {"time": t, "v(xpll.ref2x)": pulses(reference), "v(xpll.fb)": pulses(feedback)}


def clocks(errors, delay=0.3e-9, vdd=1.2, step=5e-12):
    """ref2x a fixed delay after each reference edge, fb shifted by the given errors."""
    count = len(errors)
    reference = pllbench.REF_DELAY + delay + np.arange(count + 2) * pllbench.REF_PERIOD / 2
    feedback = reference[1:count + 1] + np.asarray(errors)
    return loop_record(np.arange(0, reference[-1] + 2e-9, step), reference, feedback, vdd)


def test_comparisons_start_on_a_rising_reference_edge():
    # the first comparison follows a falling reference edge, so it is dropped from the pairs
    errors = [500e-12, 100e-12, 60e-12, 100e-12, 60e-12, 100e-12]
    every, paired = pllbench.comparisons(clocks(errors), 1.2)
    assert every * 1e12 == pytest.approx(np.array(errors) * 1e12, abs=3)
    assert paired * 1e12 == pytest.approx([100, 60, 100, 60], abs=3)
    assert pllbench.pair_means(paired) * 1e12 == pytest.approx([80, 80], abs=3)


def test_comparisons_keep_the_sign_of_a_late_feedback_edge():
    every, _ = pllbench.comparisons(clocks([1.3e-9, -0.2e-9, 0.4e-9]), 1.2)
    assert every[0] > 1e-9 and every[1] < 0 < every[2]


def test_supply_power_averages_the_last_window():
    t = np.linspace(0, 1e-6, 1001)
    current = np.where(t < 0.5e-6, -0.02, -0.01)
    assert pllbench.supply_power({"time": t, "i(vdd)": current}, 1.2, 400e-9) == pytest.approx(12e-3)
    assert pllbench.supply_power({"time": t, "i(vdd)": current}, 1.2, 1e-6) == pytest.approx(18e-3, rel=2e-3)


def test_supply_power_needs_the_current():
    t = np.linspace(0, 1e-6, 11)
    with pytest.raises(pllbench.BenchError):
        pllbench.supply_power({"time": t}, 1.2, 400e-9)


ENV = {"header": "header.spice", "netlist": "cells.spice", "vdd": 1.2}


def pll_loads(nodes):
    """Capacitors on the given nodes inside the pll subcircuit, as (node, value) pairs."""
    text = (pllbench.ROOT / "analog" / "pll.sp").read_text().lower()
    body = text.split(".subckt pll ", 1)[1].split(".ends pll", 1)[0]
    loads = []
    for line in body.splitlines():
        words = line.split()
        if len(words) >= 4 and words[0].startswith("c") and words[1] in nodes:
            loads.append((words[1], words[3]))
    return sorted(loads)


def test_reference_deck_keeps_the_loop_deck_source_and_duty():
    loop = pllbench.deck(ENV, "timing", 34e-9, 10e-12, 0, 0.6, duty=5).splitlines()
    alone = pllbench.reference_deck(ENV, 34e-9, 10e-12, duty=5).splitlines()
    for line in loop:
        if line.startswith(("vref ", "rref ", "vduty", "cload_ref ")):
            assert line in alone


def test_reference_deck_keeps_the_loads_of_the_pll_subcircuit():
    alone = pllbench.reference_deck(ENV, 34e-9, 10e-12).lower().splitlines()
    loads = sorted((line.split()[1], line.split()[3]) for line in alone
                   if line.startswith("c") and line.split()[1] in ("ref_t", "ref2x", "up", "dn"))
    assert loads == pll_loads(("ref_t", "ref2x", "up", "dn"))


def test_reference_edges_fail_on_a_short_run(monkeypatch, tmp_path):
    t = np.arange(0, 20e-9, 10e-12)
    monkeypatch.setattr(pllbench, "run", lambda folder, text: {"time": t, "v(ref2x)": np.zeros_like(t)})
    with pytest.raises(pllbench.BenchError):
        pllbench.reference_edges(ENV, tmp_path, 34e-9, 10e-12)


def test_transient_stop_reads_the_one_analysis():
    assert pllbench.transient_stop(".tran 10p 1.35e-06 0 10p\n") == pytest.approx(1.35e-6)
    assert pllbench.transient_stop(".control\ntran 2p 34n 0 5p\n.endc\n") == pytest.approx(34e-9)
    assert pllbench.transient_stop("tran 2p 34n\ntran 2p 28n\n") is None
    assert pllbench.transient_stop(".op\n") is None


def test_transient_stop_refuses_a_garbled_time():
    with pytest.raises(pllbench.BenchError):
        pllbench.transient_stop(".tran 10p {tstop}\n")


def test_run_fails_when_the_record_ends_early(tmp_path, monkeypatch):
    monkeypatch.setattr(pllbench, "run_deck", lambda folder, own_core=False: None)
    monkeypatch.setattr(pllbench, "read_raw", lambda path: {"time": np.linspace(0, 20e-9, 50)})
    with pytest.raises(pllbench.BenchError):
        pllbench.run(tmp_path / "short", ".tran 10p 34n 0 10p\n")
    assert pllbench.run(tmp_path / "full", ".tran 10p 20n 0 10p\n")["time"][-1] == pytest.approx(20e-9)


BREAKPOINT = "stop when v(fb) > 0.6 when time > 13.1n\ntran 1.5p 34n 0 3p\n"
MET = "8 : condition met: stop  when v(fb) > 0.6 when time > 1.31e-08\ntran simulation interrupted\n"


def test_a_run_may_end_early_only_on_its_own_breakpoint(tmp_path, monkeypatch):
    def writes(log):
        return lambda folder, own_core=False: (folder / "run.log").write_text(log)
    monkeypatch.setattr(pllbench, "read_raw", lambda path: {"time": np.linspace(0, 20e-9, 50)})
    monkeypatch.setattr(pllbench, "run_deck", writes(MET))
    assert pllbench.run(tmp_path / "met", BREAKPOINT)["time"][-1] == pytest.approx(20e-9)
    # a deck without the breakpoint, or a log that does not say it was met, must reach its stop time
    with pytest.raises(pllbench.BenchError):
        pllbench.run(tmp_path / "no_breakpoint", ".tran 10p 34n 0 10p\n")
    monkeypatch.setattr(pllbench, "run_deck", writes("tran simulation interrupted\n"))
    with pytest.raises(pllbench.BenchError):
        pllbench.run(tmp_path / "not_met", BREAKPOINT)
    monkeypatch.setattr(pllbench, "run_deck", lambda folder, own_core=False: None)
    with pytest.raises(pllbench.BenchError):
        pllbench.run(tmp_path / "no_log", BREAKPOINT)


def aim_record(feedback, vdd=1.2, step=1e-12):
    """ref2x every 8 ns from 2.3 ns, and fb pulses at the given times."""
    reference = 2.3e-9 + np.arange(6) * pllbench.REF_PERIOD / 2
    return loop_record(np.arange(0, 50e-9, step), reference, feedback, vdd)


def test_aim_shift_moves_the_reference_by_the_miss_either_way():
    # pfd released at 28.3 ns, so the fb edge is compared with the ref2x edge at 34.3 ns
    late = pllbench.aim_shift(aim_record([35.55e-9]), 1.2, 27e-9, 28.3e-9, 1.03e-9)
    early = pllbench.aim_shift(aim_record([35.10e-9]), 1.2, 27e-9, 28.3e-9, 1.03e-9)
    assert late * 1e12 == pytest.approx(220, abs=3)
    assert early * 1e12 == pytest.approx(-230, abs=3)


def test_aim_shift_skips_fb_edges_before_the_divider_release():
    shift = pllbench.aim_shift(aim_record([20e-9, 35.55e-9]), 1.2, 27e-9, 28.3e-9, 1.03e-9)
    assert shift * 1e12 == pytest.approx(220, abs=3)


@pytest.mark.parametrize("feedback, release_div", [
    ([], 27e-9),             # no fb edge at all
    ([28.0e-9], 27e-9),      # fb before the pfd release
    ([38.5e-9], 27e-9),      # misses by more than 2 ns
    ([35.55e-9], 36e-9),     # fb only before the divider release
])
def test_aim_shift_refuses_a_missed_aim(feedback, release_div):
    with pytest.raises(pllbench.MeasureError):
        pllbench.aim_shift(aim_record(feedback), 1.2, release_div, 28.3e-9, 1.03e-9)


def test_loop_deck_moves_only_the_reference_source():
    plain = pllbench.deck(ENV, "loop", 1e-6, 10e-12, 9, 0.6, release_div=20e-9, release_pfd=30e-9).splitlines()
    moved = pllbench.deck(ENV, "loop", 1e-6, 10e-12, 9, 0.6, release_div=20e-9, release_pfd=30e-9,
                          ref_delay=2.25e-9).splitlines()
    changed = [(a, b) for a, b in zip(plain, moved) if a != b]
    assert len(plain) == len(moved) and len(changed) == 1
    assert changed[0][0].startswith("vref ") and " 2e-09 " in changed[0][0] and " 2.25e-09 " in changed[0][1]


def test_comparisons_classify_pairs_from_the_moved_reference():
    # the reference moved 1.9 ns earlier: its first ref2x edge comes from a rising edge at 0.1 ns
    errors = [500e-12, 100e-12, 60e-12, 100e-12, 60e-12, 100e-12]
    record = clocks(errors, delay=-1.6e-9, step=1e-12)
    _, paired = pllbench.comparisons(record, 1.2, ref_delay=pllbench.REF_DELAY - 1.9e-9)
    assert paired * 1e12 == pytest.approx([100, 60, 100, 60], abs=3)
    _, unmoved = pllbench.comparisons(record, 1.2)
    assert unmoved * 1e12 == pytest.approx([500, 100, 60, 100, 60, 100], abs=3)
