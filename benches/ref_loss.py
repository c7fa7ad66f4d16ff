"""Reference lost in lock: the sampler's dn_late raises hold through the logic's gate, and the pump and filter hold vtune.

With --return the reference comes back after the loss, and the same run follows the logic's return
path through the hold release, the pump's wait and realign to the first comparisons.
"""

import argparse
import math
import re
import sys

import numpy as np

import divider_release
import pllbench as bench
import wake as wakebench

CYCLES = 6
STOP = 220e-9
RELEASE = 50e-9
LOCK_VTUNE = 0.6

# the logic's registered outputs change this long after their ref_clk edge; the flow gives no
# figure for it, and hold and wake move on the same edge
LOGIC_DELAY = 0.5e-9
# fb edges kept after the realign release, the first three comparisons and one more
TRAIN = 4
# the divider release run: tank-level sine of the divider's own bench, released at a tank zero crossing
TANK_AMPLITUDE = 0.175
LATENCY_RELEASE = 2e-9
LATENCY_STOP = 12.5e-9
# a stiff hold over the logic's gate node, about 100 ohm
FORCE = 10e-3
# the divider's restart is timed on an integrator in volts a second, and its fb edges take 50 ps
CLOCK_SCALE = 1e8
FB_EDGE = 50e-12
AFTER_THIRD = 3e-9
RTL = bench.ROOT / "rtl"


def rtl_return_parameters(seq_text, monitor_text, ctrl_text):
    """The cycle counts of the return path as the RTL gives them."""

    def one(pattern, text, what):
        found = re.findall(pattern, text)
        if len(found) != 1:
            raise bench.BenchError(f"{what} is not given once in the RTL")
        return int(found[0])

    pump = one(r"parameter\s+int\s+PUMP_SETTLE_CYCLES\s*=\s*(\d+)", seq_text, "PUMP_SETTLE_CYCLES")
    if "PUMP_SETTLE_CYCLES" in ctrl_text:
        pump = one(r"\.PUMP_SETTLE_CYCLES\s*\(\s*(\d+)\s*\)", ctrl_text, "the PUMP_SETTLE_CYCLES override")
    holdover = one(r"timer\s*<=\s*10'd(\d+);\s*state\s*<=\s*S_HOLDOVER;", seq_text, "the holdover entry timer")
    changes = one(r"assign\s+returned\s*=\s*clean_changes\s*==\s*\d+'d(\d+)\s*;", monitor_text,
                  "the return's toggle count")
    if min(pump, changes) < 1:
        raise bench.BenchError("the RTL gives a return path of zero cycles")
    return {"pump_settle": pump, "holdover_timer": holdover, "return_changes": changes}


def read_rtl_parameters(folder=RTL):
    try:
        texts = [(folder / name).read_text() for name in ("pll_seq.sv", "pll_fb_monitor.sv", "pll_ctrl.sv")]
    except OSError as error:
        raise bench.BenchError(f"cannot read the RTL: {error}") from error
    return rtl_return_parameters(*texts)


def after(edges, time):
    """Index of the first edge later than time."""
    index = int(np.searchsorted(edges, time, side="right"))
    if index >= len(edges):
        raise bench.MeasureError(f"no edge after {time * 1e9:.3f} ns")
    return index


def return_schedule(ref_clk, feedback, parameters, delay=LOGIC_DELAY):
    """ref_clk edges on which the logic releases hold and raises wake after the reference returns.

    ref_clk holds the rising edges of the returned reference, the first one first, and feedback the
    fb edges. The alarm and the fb domain's returned flag each pass a two-flop synchroniser. The
    sequencer enters holdover on the third edge and may leave it once its timer has run out and
    returned has been seen; hold falls one edge later, and wake rises pump_settle edges after that.
    """
    ref_clk = np.asarray(ref_clk, dtype=float)
    feedback = np.asarray(feedback, dtype=float)
    if ref_clk.size < 3 or np.any(np.diff(feedback) <= 0):
        raise bench.MeasureError("the schedule needs ref_clk and fb edges in time order")
    if np.any(np.abs(np.diff(ref_clk) - bench.REF_PERIOD) > 0.1 * bench.REF_PERIOD):
        raise bench.MeasureError("ref_clk edges are not one reference period apart")
    changes = parameters["return_changes"]
    if changes > ref_clk.size:
        raise bench.MeasureError("too few ref_clk edges for the return count")

    # returned rises on the third fb edge after the last toggle change reaches the fb domain
    seen = after(feedback, ref_clk[changes - 1] + delay)
    if seen + 2 >= feedback.size:
        raise bench.MeasureError("too few fb edges after the return")
    returned = feedback[seen + 2]

    leave = max(3 + parameters["holdover_timer"], after(ref_clk, returned + delay) + 2)
    wake_edge = leave + 1 + parameters["pump_settle"]
    if wake_edge >= ref_clk.size:
        raise bench.MeasureError("too few ref_clk edges for the pump's wait")
    return {"returned": float(returned), "hold_release": float(ref_clk[leave + 1] + delay),
            "wake": float(ref_clk[wake_edge] + delay)}


def predicted_release(rises, falls, wake_up):
    """Rising ref2x edge on which realign releases: its wake synchroniser takes two falling edges."""
    second = falls[after(falls, wake_up) + 1]
    return float(rises[after(rises, second)])


def periodic(edges, start, stop, period=bench.REF_PERIOD):
    """The last reference period of edges repeated from start to stop."""
    edges = np.asarray(edges, dtype=float)
    # a period less 1 %, since the measured spacing may exceed the period by rounding
    last = edges[edges > edges[-1] - 0.99 * period]
    shifts = np.arange(math.floor((start - last[0]) / period), math.ceil((stop - last[0]) / period) + 1)
    repeated = np.sort((last[None, :] + period * shifts[:, None]).ravel())
    return repeated[(repeated >= start) & (repeated <= stop)]


def subcircuit_ports(text, name):
    """Port names of a subcircuit in a netlist."""
    text = re.sub(r"\n\+", " ", text)
    found = re.search(rf"^\.subckt\s+{re.escape(name)}\s+(.*)$", text, re.M | re.I)
    if not found:
        raise bench.BenchError(f"no {name} subcircuit in the netlist")
    return [word.lower() for word in found.group(1).split() if "=" not in word]


def instance(label, name, ports, nets, code=1):
    """An instance line with its nets by port name; release-state ports carry the given code."""
    words = []
    for port in ports:
        state = re.fullmatch(r"rel\[?(\d)\]?", port)
        if port in nets:
            words.append(nets[port])
        elif state:
            words.append("vdd" if (code >> int(state.group(1))) & 1 else "0")
        else:
            raise bench.BenchError(f"{name} has a port {port} that the bench does not drive")
    return f"{label} {' '.join(words)} {name}"


def latency_deck(env, netlist_text, code):
    """div2_cml, cml2cmos and div16_tspc from an ideal tank, released once at the release code."""
    vdd = env["vdd"]
    div2 = subcircuit_ports(netlist_text, "div2_cml")
    div16 = subcircuit_ports(netlist_text, "div16_tspc")
    converter = subcircuit_ports(netlist_text, "cml2cmos")
    nets = {"inp": "inp", "inn": "inn", "en": "en", "rstb": "rstb", "ibias": "ib0", "q2p": "q2p", "q2n": "q2n",
            "clk": "clk2g", "fb": "fb", "vdd": "vdd", "vss": "0"}
    lines = [
        "divider release latency", f".include {env['header']}", f".include {env['netlist']}",
        "vdd vdd 0 {vdd}", f"ven en 0 {vdd}", f"vbias vbias 0 {vdd}",
        "ib0 vbias ib0 50u", "ib1 vbias ib1 50u",
        f"vsp sp 0 sin({vdd} {TANK_AMPLITUDE} {bench.VCO_TARGET:.6g})",
        f"vsn sn 0 sin({vdd} {-TANK_AMPLITUDE} {bench.VCO_TARGET:.6g})",
        "rsp sp inp 100", "rsn sn inn 100",
        f"vrstb rstb_src 0 pwl(0 0 {LATENCY_RELEASE:.4g} 0 {LATENCY_RELEASE + 50e-12:.4g} {vdd})",
        "rrstb rstb_src rstb 200",
        instance("xdiv2", "div2_cml", div2, nets, code),
        instance("xc2c", "cml2cmos", converter, {**nets, "ibias": "ib1", "inp": "q2p", "inn": "q2n", "out": "clk2g"},
                 code),
        instance("xdiv16", "div16_tspc", div16, nets, code),
        "cw_q2p q2p 0 10f", "cw_q2n q2n 0 10f", "cw_clk2g clk2g 0 10f", "cw_fb fb 0 18f",
        ".control",
        "set filetype=binary",
        "save v(rstb) v(fb)",
        f"tran 5p {LATENCY_STOP:.4g} 0 5p",
        "write run.raw v(rstb) v(fb)",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def release_latency(data, vdd):
    """Divider release to its first fb edge."""
    release = bench.rising(data, "v(rstb)", vdd)
    feedback = bench.rising(data, "v(fb)", vdd)
    if release.size != 1:
        raise bench.MeasureError("the divider reset is not released exactly once")
    feedback = feedback[feedback > release[0]]
    if feedback.size == 0:
        raise bench.MeasureError("no fb edge after the divider release")
    return float(feedback[0] - release[0])


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6g} {level:.6g}" for time, level in points) + ")"


def gate(vdd, changes, level=0.0):
    """A 0-to-vdd control that flips at each change with a 50 ps edge."""
    points = [(0.0, level)]
    for time in changes:
        points.append((time, level))
        level = vdd - level
        points.append((time + 50e-12, level))
    return pwl(points)


def return_lines(env, back):
    """Realign, the logic's return steps and the divider's release, all idle until STOP.

    Every addition acts through a controlled source whose control is zero before STOP, so the
    loss part solves as the deck without them. realign sees ref2x through such a copy and so
    does not load it. Delay lines on the release net stopped the transient with too small a time
    step soon after the return, so the restarted fb is timed by an integrator instead.
    """
    vdd = env["vdd"]
    text = back["netlist_text"]
    realign = subcircuit_ports(text, "realign")
    on = f"(v(ghand)/{vdd})"
    threshold = f"min(1, max(0, (v(rstb_div)-{0.1 * vdd:.6g})/{0.8 * vdd:.6g}))"
    release_level = f"min(1, max(0, (v(rstb_div)-{0.3 * vdd:.6g})/{0.4 * vdd:.6g}))"

    def level(start):
        return f"min(1, max(0, (v(since)-{(start - FB_EDGE / 2) * CLOCK_SCALE:.6g})/{FB_EDGE * CLOCK_SCALE:.6g}))"

    half = bench.REF_PERIOD / 4
    train = " + ".join(f"{level(back['latency'] + 2 * k * half)} - {level(back['latency'] + (2 * k + 1) * half)}"
                       for k in range(TRAIN))
    lines = [
        f"vghand ghand 0 {gate(vdd, [STOP])}",
        f"brl ref2x_rl 0 v = v(ref2x)*{on}",
        *wakebench.step_source("wake", vdd, 1, [back["hold_release"], back["wake"]]),
        instance("xrl", "realign", realign,
                 {"ref2x": "ref2x_rl", "wake": "wake", "rstb_div": "rstb_div", "rstb_pfd": "rstb_pfd",
                  "vdd": "vdd", "vss": "0"}),
        # pfd reset from realign once the switch-over has passed
        f"brst rstb_drv 0 v = v(rstb_src)*(1-{on}) + v(rstb_pfd)*{on}",
        # the logic holds hold up through the return and releases it with alarm_clear
        f"vgset gset 0 {gate(vdd, [STOP, back['hold_release']])}",
        f"vgclr gclr 0 {gate(vdd, [back['hold_release']])}",
        f"bhold holdn 0 i = {FORCE}*(v(gset)/{vdd}*v(holdn) - v(gclr)/{vdd}*({vdd}-v(holdn)))",
        # fb stops with the divider reset and restarts a divider latency after the realign release
        f"vgkeep gkeep 0 {gate(vdd, [back['hold_release'] + 2e-9], vdd)}",
        # since counts time from the release in volts, 0.1 V a nanosecond, once fb has been cut
        f"bsince 0 since i = {CLOCK_SCALE * 1e-12:.6g}*(1-v(gkeep)/{vdd})*{release_level}",
        "csince since 0 1p",
        "rsince since 0 1e12",
        f"bfb fbsrc 0 v = v(fbhold)*(1-{on}+{on}*{threshold}*v(gkeep)/{vdd}) + {on}*{vdd}*({train})",
        "cw_rstb_div rstb_div 0 10f",
    ]
    return lines


def deck(env, feedback_start=None, release=RELEASE, stop=STOP, back=None, saved=()):
    """The reference runs CYCLES periods and stops; fb runs on from feedback_start, or not at all.
    back, when given, brings the reference back and adds the return path up to its stop."""
    vdd = env["vdd"]
    period = bench.REF_PERIOD
    ref = ["0 0"]
    starts = [bench.REF_DELAY + k * period for k in range(CYCLES)]
    if back is not None:
        stop = back["stop"]
        first = math.ceil((STOP - bench.REF_DELAY) / period)
        starts += [bench.REF_DELAY + k * period for k in range(first, math.ceil(stop / period) + 1)]
    for start in starts:
        ref += [f"{start:.4g} 0", f"{start + 100e-12:.4g} {vdd}",
                f"{start + period / 2:.4g} {vdd}", f"{start + period / 2 + 100e-12:.4g} 0"]
    fb_node = "fbsrc" if back is None else "fbhold"
    rst_node = "rstb_src" if back is None else "rstb_drv"
    lines = [
        "reference lost in lock", f".include {env['header']}", f".include {env['netlist']}",
        "vdd vdd 0 {vdd}",
        f"vref refsrc 0 pwl({' '.join(ref)})",
        "rref refsrc ref_in 50",
        "cpad ref_in 0 100f",
        # the vco keeps running, so fb goes on at 125 mhz
        f"vfb {fb_node} 0 pulse(0 {vdd} {feedback_start:.4g} 50p 50p {period / 4 - 50e-12:.4g} {period / 2:.4g})"
        if feedback_start is not None else f"vfb {fb_node} 0 0",
        "rfb fbsrc fb 200",
        "cw_fb fb 0 15f",
    ]
    lines += [f"vduty{bit} duty{bit} 0 0" for bit in range(8)]
    lines += [
        "vicp0 icp0 0 0", f"vicp1 icp1 0 {vdd}", f"vbias_en bias_en 0 {vdd}", "vpreset preset 0 0",
        f"vrst rstb_src 0 pwl(0 0 {release:.4g} 0 {release + 50e-12:.4g} {vdd if feedback_start is not None else 0})",
        f"rrst {rst_node} rstb 200",
        "xbias bias_en ibias_cp ibias_vco ibias_cml0 ibias_cml1 ibias_cml2 vpreset vwin_lo vwin_hi vdd 0 bias",
        "xref ref_in duty0 duty1 duty2 duty3 duty4 duty5 duty6 duty7 ref_t ref_clk vdd 0 refbuf_trim",
        "xdbl ref_t ref2x vdd 0 doubler",
        "xpfd ref2x fb rstb up upb dn dnb vdd 0 pfd",
        "xcp up upb dn dnb icp0 icp1 ibias_cp vc vcap hold vdd 0 cp",
        "xlpf vc vtune vcap hold preset vpreset vdd 0 lpf",
        "xsmp ref2x ref_t fb dn early_r early_f inwin dn_late vdd 0 sampler",
        # the logic's hold gate, an or of the sequencer's hold flop (low in lock) and dn_late
        "xgn1 holdn dn_late vdd vdd sg13_lv_pmos w=1u l=0.13u",
        "xgn2 holdn dn_late 0 0 sg13_lv_nmos w=0.5u l=0.13u",
        "xgo1 hold holdn vdd vdd sg13_lv_pmos w=2u l=0.13u",
        "xgo2 hold holdn 0 0 sg13_lv_nmos w=1u l=0.13u",
        "cw_hold hold 0 20f",
        "cload_ref ref_clk 0 20f",
        "cw_ref2x ref2x 0 10f",
        # varactor load of the vco on vtune
        "cvar vtune 0 0.8p",
    ]
    if back is not None:
        lines += return_lines(env, back)
    lines.append(f".ic v(vc)={LOCK_VTUNE} v(vcap)={LOCK_VTUNE} v(vtune)={LOCK_VTUNE}")
    if back is not None:
        # realign released, as through the lock before the loss
        lines.append(f".ic v(xrl.sync1)={vdd} v(xrl.sync2)={vdd} v(xrl.arm)={vdd} v(xrl.rel_n)=0 "
                     f"v(rstb_div)={vdd} v(rstb_pfd)={vdd}")
    vectors = " ".join(["v(ref2x) v(fb) v(dn) v(dn_late) v(hold) v(vcap) v(vtune) v(vc)", *saved])
    lines += [
        ".control",
        "set filetype=binary",
        f"save {vectors}",
        f"tran 10p {stop:.4g} 0 10p",
        f"write run.raw {vectors}",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def until(data, stop):
    """The record up to stop, so the loss figures read the loss part alone."""
    keep = data["time"] <= stop * (1 + 1e-9)
    return {name: values[keep] for name, values in data.items()}


def live_pulses(t, up, dn, hold, vdd, start, release):
    """Times at which up or dn starts to drive a live pump (hold low) from start to the release."""
    t = np.asarray(t, dtype=float)
    before = (t >= start) & (t < release)
    if np.count_nonzero(before) < 2:
        raise bench.MeasureError("the record holds no span from the hold release to the pfd release")
    live = ((np.asarray(up) > vdd / 2) | (np.asarray(dn) > vdd / 2)) & (np.asarray(hold) < vdd / 2)
    live = live[before]
    starts = np.nonzero(live[1:] & ~live[:-1])[0] + 1
    if live[0]:
        starts = np.concatenate([[0], starts])
    return t[before][starts]


def return_reaction(data, vdd, returned, wake_up, missed, comparisons=3):
    """Figures of the return: hold release, pump settling, the realign release, the first
    comparisons after it, the filter's move since the loss and live pump pulses before the release."""
    names = ("time", "v(ref2x)", "v(fb)", "v(up)", "v(dn)", "v(hold)", "v(rstb)", "v(xcp.vbp)",
             "v(vcap)", "v(vtune)")
    missing = [name for name in names if name not in data]
    if missing:
        raise bench.MeasureError(f"the record lacks {', '.join(missing)}")
    t = data["time"]
    reference = bench.rising(data, "v(ref2x)", vdd)
    back = reference[reference > returned]
    falls = bench.crossings(t, data["v(hold)"], vdd / 2, "fall")
    falls = falls[falls > returned]
    releases = bench.rising(data, "v(rstb)", vdd)
    releases = releases[releases > wake_up]
    if back.size == 0 or falls.size == 0 or releases.size == 0:
        raise bench.MeasureError("the reference, the hold release or the pfd release is missing after the return")
    hold_fall, release = falls[0], releases[0]
    if release <= hold_fall:
        raise bench.MeasureError("the pfd is released before hold falls")
    edge = reference[reference <= release][-1]
    feedback = bench.rising(data, "v(fb)", vdd)
    feedback = feedback[feedback > release]
    if feedback.size < comparisons:
        raise bench.MeasureError(f"{feedback.size} fb edges after the release, {comparisons} needed")
    errors = bench.phase_errors(reference, feedback[:comparisons])
    if errors.size != comparisons:
        raise bench.MeasureError("an fb edge after the release has no ref2x edge around it")
    settle = wakebench.settle_time(t, data["v(xcp.vbp)"], hold_fall, release, 5e-3)
    # from just before the hold release, so a pulse already running as hold falls is counted
    pulses = live_pulses(t, data["v(up)"], data["v(dn)"], data["v(hold)"], vdd, hold_fall - 1e-9, release)
    return {
        "hold_after_return": float(hold_fall - back[0]),
        "pump_settle": float(settle),
        "pump_margin": float(release - hold_fall - settle),
        "release": float(release),
        "release_after_ref2x": float(release - edge),
        "release_edges_after_wake": int(np.count_nonzero((reference > wake_up) & (reference <= release))),
        "errors": errors,
        "vcap_move": float(np.interp(release, t, data["v(vcap)"]) - np.interp(missed, t, data["v(vcap)"])),
        "vtune_move": float(np.interp(release, t, data["v(vtune)"]) - np.interp(missed, t, data["v(vtune)"])),
        "live_pulses": int(pulses.size),
    }


def plan_return(env, timing, feedback_start):
    """Return path timed from the timing run's periodic edges: the logic's steps, the release code
    that the logic calibrates, the divider's latency at it and the run's stop."""
    vdd = env["vdd"]
    period = bench.REF_PERIOD
    parameters = read_rtl_parameters()
    netlist_text = open(env["netlist"]).read()

    before = bench.children_cpu()
    code, _, _ = divider_release.calibrated_release(env, env["dir"] / "release")
    release_cpu = bench.children_cpu() - before
    latency = release_latency(bench.run(env["dir"] / "latency", latency_deck(env, netlist_text, code)), vdd)

    returned = bench.REF_DELAY + math.ceil((STOP - bench.REF_DELAY) / period) * period
    horizon = returned + 40 * period
    ref_clk = periodic(bench.rising(timing, "v(ref_clk)", vdd), returned, horizon)
    feedback = feedback_start + period / 2 * np.arange(math.ceil((horizon - feedback_start) / (period / 2)))
    schedule = return_schedule(ref_clk, feedback, parameters)
    rises = periodic(bench.rising(timing, "v(ref2x)", vdd), returned, horizon)
    falls = periodic(bench.crossings(timing["time"], timing["v(ref2x)"], vdd / 2, "fall"), returned, horizon)
    release = predicted_release(rises, falls, schedule["wake"])
    stop = release + latency + (TRAIN - 2) * period / 2 + AFTER_THIRD
    return {**schedule, **parameters, "netlist_text": netlist_text, "release_code": code, "release_cpu": release_cpu,
            "latency": latency, "returned": returned, "predicted_release": release, "stop": stop}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--return", dest="back", action="store_true",
                        help="bring the reference back and follow the return path")
    back = parser.parse_args().back
    env = bench.corner()
    # the alignment reads ref2x edges before the release alone
    timing = bench.run(env["dir"] / "timing", deck(env, stop=RELEASE, saved=["v(ref_clk)"] if back else ()))
    release, feedback_start = bench.aligned_feedback(timing, env["vdd"], RELEASE)
    plan = plan_return(env, timing, feedback_start) if back else None
    saved = ["v(up)", "v(rstb)", "v(rstb_div)", "v(xcp.vbp)", "v(wake)"] if back else ()
    data = bench.run(env["dir"] / ("ref_return" if back else "ref_loss"),
                     deck(env, feedback_start, release, back=plan, saved=saved))
    late, hold, vcap_move, vtune_move = bench.loss_reaction(until(data, STOP), env["vdd"])
    print(f"dn_late_after_miss_ns = {late * 1e9:.3f}")
    print(f"hold_after_miss_ns = {hold * 1e9:.3f}")
    print(f"vcap_move_mv = {vcap_move * 1e3:.3f}")
    print(f"vtune_move_mv = {vtune_move * 1e3:.3f}")
    print(f"c1_droop_mv = {abs(vcap_move) * 1e3:.3f}")

    if back:
        # realign must hold the pfd released through the switch-over, and the divider in reset
        # when the holdover fb is cut
        vdd = env["vdd"]
        if np.interp(STOP + 1e-9, data["time"], data["v(rstb)"]) < vdd / 2:
            raise bench.BenchError("realign does not hold the pfd released through the holdover")
        if np.interp(plan["hold_release"] + 2e-9, data["time"], data["v(rstb_div)"]) > vdd / 2:
            raise bench.BenchError("the divider is not in reset 2 ns after the hold release")
        missed = bench.rising(until(data, STOP), "v(ref2x)", vdd)[-1] + bench.REF_PERIOD / 2
        figures = return_reaction(data, vdd, plan["returned"], plan["wake"], missed)
        if abs(figures["release"] - plan["predicted_release"]) > bench.REF_PERIOD / 4:
            raise bench.BenchError("realign released on another ref2x edge than the run was planned for")
        print(f"release_code = {plan['release_code']}")
        print(f"release_cpu_s = {plan['release_cpu']:.0f}")
        print(f"divider_latency_ns = {plan['latency'] * 1e9:.3f}")
        print(f"pump_settle_cycles = {plan['pump_settle']}")
        print(f"hold_release_after_return_ns = {figures['hold_after_return'] * 1e9:.3f}")
        print(f"pump_settle_ns = {figures['pump_settle'] * 1e9:.1f}")
        print(f"pump_settle_margin_ns = {figures['pump_margin'] * 1e9:.1f}")
        print(f"release_after_ref2x_ps = {figures['release_after_ref2x'] * 1e12:.1f}")
        print(f"release_edges_after_wake = {figures['release_edges_after_wake']}")
        for number, error in enumerate(figures["errors"], 1):
            print(f"comparison_{number}_error_ps = {error * 1e12:.1f}")
        print(f"vcap_move_to_release_mv = {figures['vcap_move'] * 1e3:.3f}")
        print(f"vtune_move_to_release_mv = {figures['vtune_move'] * 1e3:.3f}")
        print(f"pfd_pulses_before_release = {figures['live_pulses']}")

    print(f"cpu_s = {bench.children_cpu():.0f}")

if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, bench.MeasureError) as error:
        print(f"ref_loss bench failed: {error}", file=sys.stderr)
        sys.exit(1)
