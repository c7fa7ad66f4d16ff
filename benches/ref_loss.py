"""Reference lost in lock: the sampler's dn_late raises hold through the logic's gate, and the pump and filter hold vtune."""

import sys

import pllbench as bench

CYCLES = 6
STOP = 220e-9
RELEASE = 50e-9
LOCK_VTUNE = 0.6


def deck(env, feedback_start=None, release=RELEASE, stop=STOP):
    """The reference runs CYCLES periods and stops; fb runs on from feedback_start, or not at all."""
    vdd = env["vdd"]
    period = bench.REF_PERIOD
    ref = ["0 0"]
    for k in range(CYCLES):
        start = bench.REF_DELAY + k * period
        ref += [f"{start:.4g} 0", f"{start + 100e-12:.4g} {vdd}",
                f"{start + period / 2:.4g} {vdd}", f"{start + period / 2 + 100e-12:.4g} 0"]
    lines = [
        "reference lost in lock", f".include {env['header']}", f".include {env['netlist']}",
        "vdd vdd 0 {vdd}",
        f"vref refsrc 0 pwl({' '.join(ref)})",
        "rref refsrc ref_in 50",
        "cpad ref_in 0 100f",
        # the vco keeps running, so fb goes on at 125 mhz
        f"vfb fbsrc 0 pulse(0 {vdd} {feedback_start:.4g} 50p 50p {period / 4 - 50e-12:.4g} {period / 2:.4g})"
        if feedback_start is not None else "vfb fbsrc 0 0",
        "rfb fbsrc fb 200",
        "cw_fb fb 0 15f",
    ]
    lines += [f"vduty{bit} duty{bit} 0 0" for bit in range(8)]
    lines += [
        "vicp0 icp0 0 0", f"vicp1 icp1 0 {vdd}", f"vbias_en bias_en 0 {vdd}", "vpreset preset 0 0",
        f"vrst rstb_src 0 pwl(0 0 {release:.4g} 0 {release + 50e-12:.4g} {vdd if feedback_start is not None else 0})",
        "rrst rstb_src rstb 200",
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
        f".ic v(vc)={LOCK_VTUNE} v(vcap)={LOCK_VTUNE} v(vtune)={LOCK_VTUNE}",
        ".control",
        "set filetype=binary",
        "save v(ref2x) v(fb) v(dn) v(dn_late) v(hold) v(vcap) v(vtune) v(vc)",
        f"tran 10p {stop:.4g} 0 10p",
        "write run.raw v(ref2x) v(fb) v(dn) v(dn_late) v(hold) v(vcap) v(vtune) v(vc)",
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def main():
    env = bench.corner()
    # the alignment reads ref2x edges before the release alone
    timing = bench.run(env["dir"] / "timing", deck(env, stop=RELEASE))
    release, feedback_start = bench.aligned_feedback(timing, env["vdd"], RELEASE)
    data = bench.run(env["dir"] / "ref_loss", deck(env, feedback_start, release))
    late, hold, vcap_move, vtune_move = bench.loss_reaction(data, env["vdd"])
    print(f"dn_late_after_miss_ns = {late * 1e9:.3f}")
    print(f"hold_after_miss_ns = {hold * 1e9:.3f}")
    print(f"vcap_move_mv = {vcap_move * 1e3:.3f}")
    print(f"vtune_move_mv = {vtune_move * 1e3:.3f}")
    print(f"c1_droop_mv = {abs(vcap_move) * 1e3:.3f}")

    print(f"cpu_s = {bench.children_cpu():.0f}")

if __name__ == "__main__":
    try:
        main()
    except (bench.BenchError, bench.MeasureError) as error:
        print(f"ref_loss bench failed: {error}", file=sys.stderr)
        sys.exit(1)
