import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import pllbench  # noqa: E402

VDD = 1.2
HALF = pllbench.REF_PERIOD / 2


def pulses(t, edges, width=1e-9):
    v = np.zeros_like(t)
    for edge in edges:
        v[(t >= edge) & (t < edge + width)] = VDD
    return v


def stopped_reference(late_after=1.3e-9, hold_after=1.5e-9, droop=-2e-3, step=5e-12):
    """ref2x stops after 80 ns, fb runs on, dn_late and hold rise after the missed edge, vcap droops."""
    t = np.arange(0, 150e-9, step)
    reference = 6e-9 + np.arange(10) * HALF
    feedback = 6e-9 + np.arange(18) * HALF
    missed = reference[-1] + HALF
    vcap = 0.6 + droop * np.clip((t - missed) / 5e-9, 0, 1)
    vtune = 0.6 + 0.5 * droop * np.clip((t - missed) / 5e-9, 0, 1)
    return {"time": t, "v(ref2x)": pulses(t, reference), "v(fb)": pulses(t, feedback, 4e-9),
            "v(dn_late)": np.where(t > missed + late_after, VDD, 0.0),
            "v(hold)": np.where(t > missed + hold_after, VDD, 0.0), "v(vcap)": vcap, "v(vtune)": vtune}


def test_loss_reaction_times_from_the_missed_edge():
    late, hold, vcap_move, vtune_move = pllbench.loss_reaction(stopped_reference(), VDD)
    assert late == pytest.approx(1.3e-9, abs=10e-12)
    assert hold == pytest.approx(1.5e-9, abs=10e-12)
    assert vcap_move == pytest.approx(-2e-3, abs=1e-5)
    assert vtune_move == pytest.approx(-1e-3, abs=1e-5)


def test_loss_reaction_keeps_the_sign_of_a_rise():
    _, _, vcap_move, _ = pllbench.loss_reaction(stopped_reference(droop=3e-3), VDD)
    assert vcap_move == pytest.approx(3e-3, abs=1e-5)


def test_loss_reaction_needs_hold():
    data = stopped_reference()
    data["v(hold)"] = np.zeros_like(data["time"])
    with pytest.raises(pllbench.MeasureError):
        pllbench.loss_reaction(data, VDD)


def test_aligned_feedback_takes_the_mean_phase():
    t = np.arange(0, 60e-9, 5e-12)
    # rising comparisons 100 ps early and falling ones 100 ps late around 2.5 ns
    reference = 2.5e-9 + np.arange(7) * HALF + np.tile([-100e-12, 100e-12], 4)[:7]
    release, start = pllbench.aligned_feedback({"time": t, "v(ref2x)": pulses(t, reference)}, VDD, 50e-9)
    assert start == pytest.approx(2.5e-9 + 6 * HALF, abs=5e-12)
    assert release == pytest.approx(2.5e-9 + 5 * HALF + 3e-9, abs=5e-12)


def test_aligned_feedback_needs_four_edges():
    t = np.arange(0, 60e-9, 5e-12)
    with pytest.raises(pllbench.MeasureError):
        pllbench.aligned_feedback({"time": t, "v(ref2x)": pulses(t, [45e-9])}, VDD, 50e-9)


def test_aligned_feedback_needs_the_record_to_reach_the_release():
    t = np.arange(0, 45e-9, 5e-12)
    reference = 2.5e-9 + np.arange(6) * HALF
    with pytest.raises(pllbench.MeasureError):
        pllbench.aligned_feedback({"time": t, "v(ref2x)": pulses(t, reference)}, VDD, 50e-9)


# return of the reference

import ref_loss  # noqa: E402

RTL = Path(__file__).resolve().parents[1] / "rtl"
PARAMETERS = {"pump_settle": 7, "holdover_timer": 2, "return_changes": 4}


def rtl_texts():
    return [(RTL / name).read_text() for name in ("pll_seq.sv", "pll_fb_monitor.sv", "pll_ctrl.sv")]


def test_rtl_parameters_of_the_return_path():
    seq, monitor, ctrl = rtl_texts()
    found = ref_loss.rtl_return_parameters(seq, monitor, ctrl)
    assert found["pump_settle"] > 0 and found["return_changes"] > 0
    edited = seq.replace("PUMP_SETTLE_CYCLES  = 5", "PUMP_SETTLE_CYCLES  = 11")
    edited = edited.replace("timer     <= 10'd2;", "timer     <= 10'd3;")
    monitor = monitor.replace("clean_changes == 3'd4", "clean_changes == 3'd5")
    changed = ref_loss.rtl_return_parameters(edited, monitor, ctrl)
    assert changed == {"pump_settle": 11, "holdover_timer": 3, "return_changes": 5}


def test_rtl_override_in_pll_ctrl_wins():
    seq, monitor, ctrl = rtl_texts()
    assert "pll_seq #(.WAKE_WAIT_CYCLES(WAKE_WAIT_CYCLES)" in ctrl
    ctrl = ctrl.replace("pll_seq #(.WAKE_WAIT_CYCLES(WAKE_WAIT_CYCLES)",
                        "pll_seq #(.WAKE_WAIT_CYCLES(WAKE_WAIT_CYCLES), .PUMP_SETTLE_CYCLES(9)")
    assert ref_loss.rtl_return_parameters(seq, monitor, ctrl)["pump_settle"] == 9


@pytest.mark.parametrize("cut", ["parameter int PUMP_SETTLE_CYCLES  = 5,", "clean_changes == 3'd4"])
def test_missing_rtl_parameter_fails(cut):
    seq, monitor, ctrl = rtl_texts()
    with pytest.raises(pllbench.BenchError):
        ref_loss.rtl_return_parameters(seq.replace(cut, ""), monitor.replace(cut, ""), ctrl)


def test_return_schedule_counts_the_rtl_cycles():
    ref_clk = 230e-9 + 16e-9 * np.arange(30)
    # fb edges 3 ns after each ref_clk edge and half-way between
    feedback = 233e-9 + 8e-9 * np.arange(60)
    plan = ref_loss.return_schedule(ref_clk, feedback, PARAMETERS, delay=0.5e-9)
    # fourth change at edge 4, seen on the fb edges 3, 11 and 19 ns later, so returned at 19 ns;
    # the next ref_clk edge takes it in, two more reach the sequencer on edge 8, hold falls on 9
    assert plan["returned"] == pytest.approx(ref_clk[3] + 19e-9)
    assert plan["hold_release"] == pytest.approx(ref_clk[8] + 0.5e-9)
    assert plan["wake"] == pytest.approx(ref_clk[15] + 0.5e-9)
    shorter = ref_loss.return_schedule(ref_clk, feedback, {**PARAMETERS, "pump_settle": 3}, delay=0.5e-9)
    assert shorter["wake"] - shorter["hold_release"] == pytest.approx(3 * 16e-9)


def test_return_schedule_waits_for_the_holdover_timer():
    ref_clk = 230e-9 + 16e-9 * np.arange(30)
    feedback = 233e-9 + 8e-9 * np.arange(60)
    quick = {**PARAMETERS, "return_changes": 1, "holdover_timer": 6}
    plan = ref_loss.return_schedule(ref_clk, feedback, quick, delay=0.5e-9)
    # holdover entered on edge 3 and its timer runs out on edge 10, so hold falls on edge 11
    assert plan["hold_release"] == pytest.approx(ref_clk[10] + 0.5e-9)


def test_return_schedule_needs_enough_edges():
    ref_clk = 230e-9 + 16e-9 * np.arange(10)
    feedback = 233e-9 + 8e-9 * np.arange(60)
    with pytest.raises(pllbench.MeasureError):
        ref_loss.return_schedule(ref_clk, feedback, PARAMETERS)
    with pytest.raises(pllbench.MeasureError):
        ref_loss.return_schedule(ref_clk[::-1], feedback, PARAMETERS)


def test_predicted_release_takes_two_falling_edges():
    rises = 0.5e-9 + 8e-9 * np.arange(20)
    falls = rises + 2e-9
    # wake at 100 ns: falls at 106.5 and 114.5 ns, then the rising edge at 120.5 ns
    assert ref_loss.predicted_release(rises, falls, 100e-9) == pytest.approx(120.5e-9)


def test_periodic_repeats_the_last_period():
    edges = np.array([1e-9, 9.5e-9, 17e-9, 25.5e-9, 33e-9, 41.5e-9])
    repeated = ref_loss.periodic(edges, 200e-9, 240e-9)
    assert repeated[0] == pytest.approx(201.5e-9)
    assert repeated[-1] <= 240e-9
    assert np.allclose(np.diff(repeated), np.tile([7.5e-9, 8.5e-9], 5)[:repeated.size - 1])


NETLIST = """* cells
.subckt div16_tspc clk rstb rel1
+ rel2 fb vdd vss
.ends div16_tspc
.subckt div2_cml inp inn en rstb rel0 ibias q2p q2n vdd vss
.ends
"""


def test_instances_drive_release_state_ports_at_code_one():
    ports = ref_loss.subcircuit_ports(NETLIST, "div16_tspc")
    assert ports == ["clk", "rstb", "rel1", "rel2", "fb", "vdd", "vss"]
    line = ref_loss.instance("x1", "div16_tspc", ports, {"clk": "c", "rstb": "r", "fb": "f", "vdd": "vdd", "vss": "0"})
    assert line == "x1 c r 0 0 f vdd 0 div16_tspc"
    ports = ref_loss.subcircuit_ports(NETLIST, "div2_cml")
    nets = {name: name for name in ports if not name.startswith("rel")}
    assert ref_loss.instance("x2", "div2_cml", ports, nets).split()[5] == "vdd"
    assert ref_loss.instance("x2", "div2_cml", ["rel[0]", "rel[2]"], {}, code=4) == "x2 0 vdd div2_cml"


def test_latency_deck_ties_the_release_state_to_the_code():
    netlist = NETLIST + ".subckt cml2cmos inp inn en ibias out vdd vss\n.ends\n"
    env = {"vdd": 1.2, "header": "h.sp", "netlist": "n.sp"}
    lines = ref_loss.latency_deck(env, netlist, 6).splitlines()
    assert next(line for line in lines if line.startswith("xdiv2 ")).split()[5] == "0"
    assert next(line for line in lines if line.startswith("xdiv16 ")).split()[3:5] == ["vdd", "vdd"]
    lines = ref_loss.latency_deck(env, netlist, 1).splitlines()
    assert next(line for line in lines if line.startswith("xdiv2 ")).split()[5] == "vdd"
    assert next(line for line in lines if line.startswith("xdiv16 ")).split()[3:5] == ["0", "0"]


def test_instances_fail_on_an_unknown_port():
    with pytest.raises(pllbench.BenchError):
        ref_loss.instance("x1", "div16_tspc", ["clk", "spare"], {"clk": "c"})
    with pytest.raises(pllbench.BenchError):
        ref_loss.subcircuit_ports(NETLIST, "realign")


def test_release_latency_of_a_known_record():
    t = np.arange(0, 12e-9, 5e-12)
    data = {"time": t, "v(rstb)": np.where(t > 2e-9, VDD, 0.0), "v(fb)": pulses(t, [10.4e-9])}
    assert ref_loss.release_latency(data, VDD) == pytest.approx(8.4e-9, abs=10e-12)
    data["v(fb)"] = np.zeros_like(t)
    with pytest.raises(pllbench.MeasureError):
        ref_loss.release_latency(data, VDD)


def returned_record(errors=(120e-12, -40e-12, 30e-12), up_at=None, dn_at=None, settle=30e-9):
    """The reference back at 226 ns, hold down at 360 ns, pfd released 90 ps after the ref2x edge
    at 490 ns, fb edges after it off by errors, vbp settling after the hold release."""
    t = np.arange(90e-9, 530e-9, 5e-12)
    reference = np.concatenate([2e-9 + HALF * np.arange(12), 226e-9 + HALF * np.arange(38)])
    release = 490e-9 + 90e-12
    feedback = 498e-9 + HALF * np.arange(3) + np.array(errors)
    hold = np.where((t > 106e-9) & (t < 360e-9), VDD, 0.0)
    vbp = 0.5 + 0.05 * np.exp(-np.clip(t - 360e-9, 0, None) / (settle / 4)) * (t > 360e-9)
    vcap = 0.6 - 1e-3 * np.clip((t - 98e-9) / 5e-9, 0, 1) - 2e-6 * (t - 100e-9) / 1e-6
    up = pulses(t, [] if up_at is None else [up_at], 300e-12)
    dn = pulses(t, [] if dn_at is None else [dn_at], 300e-12)
    return {"time": t, "v(ref2x)": pulses(t, reference), "v(fb)": pulses(t, feedback, 4e-9), "v(up)": up,
            "v(dn)": dn, "v(hold)": hold, "v(rstb)": np.where((t < 360.2e-9) | (t > release), VDD, 0.0),
            "v(xcp.vbp)": vbp, "v(vcap)": vcap, "v(vtune)": vcap + 1e-3}


def test_return_reaction_of_a_known_record():
    figures = ref_loss.return_reaction(returned_record(), VDD, 225e-9, 470e-9, 98e-9)
    assert figures["hold_after_return"] == pytest.approx(134e-9, abs=10e-12)
    assert figures["release_after_ref2x"] == pytest.approx(90e-12, abs=10e-12)
    assert figures["release_edges_after_wake"] == 3
    assert np.allclose(figures["errors"], [120e-12, -40e-12, 30e-12], atol=10e-12)
    assert figures["vcap_move"] == pytest.approx(-1e-3 - 2e-6 * 0.39, abs=1e-6)
    assert figures["vtune_move"] == pytest.approx(figures["vcap_move"], abs=1e-9)
    assert 10e-9 < figures["pump_settle"] < 40e-9
    assert figures["pump_margin"] == pytest.approx(130.09e-9 - figures["pump_settle"], abs=20e-12)
    assert figures["live_pulses"] == 0


def test_return_reaction_swapped_errors_keep_their_order():
    figures = ref_loss.return_reaction(returned_record(errors=(30e-12, -40e-12, 120e-12)), VDD, 225e-9, 470e-9, 98e-9)
    assert np.allclose(figures["errors"], [30e-12, -40e-12, 120e-12], atol=10e-12)


@pytest.mark.parametrize("where, count", [({"up_at": 400e-9}, 1), ({"dn_at": 359.9e-9}, 1),
                                          ({"dn_at": 300e-9}, 0), ({"up_at": 495e-9}, 0),
                                          ({"up_at": 95e-9}, 0)])
def test_live_pulses_only_while_the_pump_runs_before_the_release(where, count):
    figures = ref_loss.return_reaction(returned_record(**where), VDD, 225e-9, 470e-9, 98e-9)
    assert figures["live_pulses"] == count


def test_return_reaction_fails_without_its_vectors_or_edges():
    data = returned_record()
    del data["v(xcp.vbp)"]
    with pytest.raises(pllbench.MeasureError):
        ref_loss.return_reaction(data, VDD, 225e-9, 470e-9, 98e-9)
    data = returned_record()
    data["v(fb)"] = np.where(data["time"] > 510e-9, 0.0, data["v(fb)"])
    with pytest.raises(pllbench.MeasureError):
        ref_loss.return_reaction(data, VDD, 225e-9, 470e-9, 98e-9)
    data = returned_record()
    data["v(rstb)"] = np.where(data["time"] > 360.2e-9, 0.0, VDD)
    with pytest.raises(pllbench.MeasureError):
        ref_loss.return_reaction(data, VDD, 225e-9, 470e-9, 98e-9)


def test_until_keeps_the_loss_part():
    t = np.linspace(0, 400e-9, 401)
    part = ref_loss.until({"time": t, "v(x)": t * 2}, 220e-9)
    assert part["time"][-1] == pytest.approx(220e-9)
    assert part["v(x)"].size == 221


def test_periodic_takes_one_period_when_the_spacing_rounds_over_it():
    edges = 2.2227856e-9 + np.array([0, 16.0000001e-9, 32.0000001e-9])
    repeated = ref_loss.periodic(edges, 226e-9, 300e-9)
    assert np.allclose(np.diff(repeated), 16e-9)


def test_return_schedule_fails_on_ref_clk_edges_half_a_period_apart():
    ref_clk = 230e-9 + 8e-9 * np.arange(60)
    feedback = 233e-9 + 8e-9 * np.arange(60)
    with pytest.raises(pllbench.MeasureError):
        ref_loss.return_schedule(ref_clk, feedback, PARAMETERS)
