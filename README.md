# kalsampleclock

kalsampleclock is a 4.0 GHz integer-N charge-pump PLL for the sampling clock of a high-speed ADC, on IHP SG13G2 at 1.2 V. A 62.5 MHz reference is trimmed for duty cycle and doubled to a 125 MHz comparison rate by a delay-and-XOR doubler, so the loop divides by N = 32 (a CML divide-by-2 and a TSPC divide-by-16). Halving N lowers the N-scaled in-band noise of detector, pump and filter by 6 dB, and the doubled comparison rate costs about 3 dB of pump noise. A tri-state PFD of custom TSPC flops drives a current-steering pump into a passive third-order filter, which tunes an NMOS cross-coupled LC VCO with a 4-bit cap bank. The output leaves through a CML buffer. The control logic `pll_ctrl` runs the band search and the duty trim, detects lock and holds the registers. In standby the pump is held, the filter capacitor is isolated and the VCO and dividers power down, so the codes and the tuning voltage survive for a fast relock.

```
ref_in 62.5M ─► refbuf_trim ─► doubler ─► ref2x 125M ─► pfd ─► cp ─► lpf ─► vtune ─► vco 4.0G ─► cmlbuf ─► clk_out
                   ▲ duty[7:0]                │          ▲ fb                         │ band[3:0]     │
                   │                          ├─► sampler (early_r, early_f, inwin, dn_late)  vtune_window (lo, hi)
                   │                          └─► realign ─► rstb_div, rstb_pfd             │
   pll_ctrl (SystemVerilog) ◄── fb ◄── div16_tspc ◄── cml2cmos ◄── div2_cml ◄──────────────┘
   bias: currents proportional to VDD/R for cp, vco and the CML stages; vpreset and the window thresholds
```

The blocks, their ports and their connections are listed in `doc/blocks.md`, and the logic's ports, registers and sequence in `doc/registers.md`. Each analog block is one hand-written SPICE subcircuit in `analog/` with its own testbench in `benches/`. `analog/pll.sp` holds two levels: `pll`, the loop that the loop benches simulate, with its resets as ports and the calibration front ends as input loads, and `kalsampleclock`, the analog top level with the sampler, the window comparators and realign. The logic is in `rtl/`, its testbench in `tb/`, and the phase-domain model in `model/`.

## Results

All figures are from the schematic, or from the model with parameters that the same run measures on the schematic, as the Source column says. No block is drawn yet. "CI run" is the clean-clone run of `.ci/run` on commit b36396d (`make test`, that is `signoff run -j 4 -v signoff/kalsampleclock.toml`), and the bench named in each row made the figure. The corners are tt (1.2 V, 27 C), ss (1.14 V, 105 C, worst-case passives) and ff (1.26 V, -40 C, best-case passives).

| Row | Limit | tt | ss | ff | Source, bench |
|---|---|---|---|---|---|
| lock_typical_start | ≥ 1000 ps | 1275 | | | schematic, loop |
| lock_typical_final | ≤ 100 ps | 63.9 | | | schematic, loop |
| lock_typical_held | ≤ 10 ps | 9.48 | | | schematic, loop |
| agreement_typical | ≤ 20 % | 4.46 | | | model against schematic, loop |
| power | ≤ 36 mW | 16.85 | | | schematic, loop |
| static_phase_error | ≤ 50 ps | 22.1 | 24.2 | 18.5 | schematic, pfd_cp |
| static_phase_error_mismatch | ≤ 50 ps, 20 samples | 38.5 worst | | | schematic, pfd_cp |
| tune_low | ≤ 3.92 GHz | 3.662 | 3.516 | 3.821 | schematic, vco_tune |
| tune_high | ≥ 4.08 GHz | 4.291 | 4.137 | 4.433 | schematic, vco_tune |
| band_overlap | ≥ 30 % | 57.1 | 49.8 | 62.3 | schematic, vco_tune |
| vco_stress, vtune 0 to VDD | ≤ 1.3 V | 1.213 | 1.149 | 1.278 | schematic, vco_tune |
| jitter, 10 kHz to 20 MHz | ≤ 1500 fs (stretch 1200) | 280 | 365 | 181 | model, estimate from device noise, model |
| doubler_gain (stretch) | ≥ 2 dB | 2.36 | 2.40 | 2.52 | model, model |
| spur_125m, 40 / 60 % duty | ≤ -45 dBc | -83.8 / -82.2 | -81.5 / -88.2 | -80.1 / -82.8 | schematic with the corner's VCO gain, spur |
| spur_62m5, 40 / 60 % duty | ≤ -40 dBc | -69.1 / -74.4 | -62.1 / -62.1 | -63.1 / -63.2 | schematic with the corner's VCO gain, spur |
| bandwidth | 1.2 to 2.8 MHz | 2.30 | 1.86 | 1.75 | model, model |
| phase_margin | ≥ 50° | 57.2 | 59.3 | 54.9 | model, model |
| cold_lock | ≤ 40 µs | 19.6 | 19.6 | 19.6 | model, model |
| relock (stretch 0.5 µs) | ≤ 2 µs | 1.63 | 1.56 | 1.72 | model, model |
| lock_start | ≥ 1000 ps | 1101 | 1107 | 1105 | schematic, behavioural oscillator and dividers, settle |
| lock_final | ≤ 100 ps | 58.6 | 80.3 | 49.3 | as above, settle |
| lock_held | ≤ 10 ps | 14.6 (open) | 6.8 | 15.3 (open) | as above, settle |
| agreement | ≤ 20 % | 2.5 | 4.9 | 3.4 | model against the settle run |
| cycles_count | 31.99 to 32.01 | 32.000 | 32.000 | 32.000 | schematic, cycles |
| cycles_sign | 1 | 1 | 1 | 1 | schematic, cycles |
| logic_cases, logic_failures, logic_reset_unknown | ≥ 6, 0, 0 | 13, 0, 0 | | | RTL, logic |
| band_lock_step (own row) | ≤ 0.32 V | 0.252 | 0.278 | 0.237 | schematic, vco_tune |
| trim_sign (own row), 40 / 60 % duty | 1 | 1 / 1 | 1 / 1, see below | 1 / 1 | schematic, spur |
| ref_loss_hold (own row) | ≤ 8 ns | 4.59 | 4.86 | 4.42 | schematic, ref_loss |
| ref_loss_droop (own row) | ≤ 3 mV | 1.18 | 0.71 | 1.93 | schematic, ref_loss |

The flow rows wait for the OpenROAD flow of `pll_ctrl`. Every row that is not met, and every part not built yet, is listed with its reason and best figure in `signoff/pending`, which CI prints.

The trim_sign row first read the SAR's first trial (magnitude 64) and failed at ss and 60 % duty in the CI run, because at ss that trial overshoots past zero by more than the untrimmed difference. The row now reads one trim step from zero with the first reading's sign, as the design review's case states, and `signoff sim signoff/kalsampleclock.toml spur --corner ss --at ref_duty=0.6` gives 1 there. That run therefore ended SIGNOFF FAIL, on this row and on agreement_typical, which was met while `signoff/pending` still listed it as open. Both were mended after the run, and the whole CI was not run again after that.

The VCO gain at the band that locks 4.0 GHz nearest mid-range is 150, 162 and 135 MHz/V at tt, ss and ff (three-point slope at a 4 ps step, vco_tune). At the 10 ps step of the loop runs the lock point moves, and the loop benches measure 143, 213 and 166 MHz/V there (cycles). The model's parabola through three oscillator runs gives 187 MHz/V at the tt lock point, and 99 and 261 MHz/V when it is extrapolated to the two ends of the vtune window. The phase margin row takes the worst of the three.

The jitter is an estimate from device noise and simulated sensitivities, since ngspice devices are silent in transient. At tt the pump gives 247 fs of the 280 fs, the VCO 91 fs, R1 64 fs and R3 43 fs (model). Its phase noise by source is `doc/phase_noise.png`.

The whole transistor loop at tt runs inside CI: the duty code is preset to the value that the SAR finds on the reference path alone (code 2 at tt), the run starts about 1.1 ns late and lasts 1.35 µs after the first comparison. It started 1275 ps late and ended with 63.9 ps as the largest error over the last 16 comparisons and 9.48 ps of pair-mean drift over the last 8 pairs, at 16.85 mW. The model's phase-step response follows its pair means within 4.46 % of the start error (rms), with the pump current and vtune load that the same run measures. Its lock transient is `doc/lock_transient.png`. The same loop with a behavioural oscillator and dividers settles more slowly (lock_held above), which stays open.

The tuning curves at the three corners are in `doc/tuning_curves.png` (vco_tune of the CI run).

## Benches and run time

Each bench writes its own decks and runs ngspice with one thread a run, at most two runs at a time, one folder a run. `make test` runs `signoff run -j 4`, so at most eight ngspice processes run together, and the loop run, which signoff starts first, keeps a core to itself.

| Bench | What it runs | Wall time a corner in the CI run |
|---|---|---|
| loop | pump and duty-code runs, band search and lock voltage from oscillator runs at the loop's 10 ps step, a timing run, then the whole transistor loop 1.35 µs from about 1.1 ns late, and the model's step response; tt only | 83 min, 4919 s of CPU |
| pfd_cp | PFD and pump with vc held at 0.35, 0.5 and 0.65 of VDD, secant search of the input offset for zero net charge, step free between edges up to 20 ps; 20 mismatch samples at tt | 1 min, and 11 min for the 20 samples |
| vco_tune | 16 bands at vtune 0.30 V, VDD/2 and VDD − 0.30 V, and bands 0 and 15 at vtune 0 and VDD for stress, 6 ns each at a 4 ps step, with the divider, converter, output buffer and bias as loads | 5 to 6 min |
| model | oscillator, pump, noise, impulse-sensitivity, standby-droop and load runs, then the model | 5 to 6 min, about 10 min of CPU |
| spur | lock point and trim SAR at the row's reference duty, then the trimmed reference path, PFD, pump and filter with a behavioural oscillator of the corner's gain in steady lock | 8 to 9 min a duty |
| settle | the model's runs, then the loop with a behavioural oscillator and dividers 1.35 µs from about 1.1 ns at a 40 ps step | 15 min, about 18 min of CPU |
| cycles | lock point, a timing run of the loop to the first feedback edge beside a run of the reference path alone, then ten comparison cycles started 300 ps early and 300 ps late | 8 to 9 min |
| ref_loss | reference path, PFD, pump, filter and sampler with the hold gate: a timing run to the release, then the reference stopped in lock | 13 to 14 min |
| logic | cocotb cases and the reset test on Icarus | 1 min, no corner |

The whole CI run took 111 minutes (1:50:44) of wall time and 453 minutes (27 209 s) of CPU (user plus system time of `.ci/run`), on 8 cores. The spec check took 84 min, bounded by the loop run, and the three faults 26 min, the pump polarity fault rerunning cycles at each corner in turn. That is under the two hours that CI may take, with about 9 minutes to spare, and the CPU total is well over the 300 minutes that would let CI land on a machine with fewer cores. The loop run alone is 82 CPU minutes, and the settle, spur, fault and sampled runs make up most of the rest.

Since that CI run two benches simulate less, with the same figures. ref_loss ends its timing run at the release, 50 ns, instead of running the whole 220 ns window, since the alignment reads only the ref2x edges before the release; its second run is unchanged. cycles runs the whole loop in its timing run only to the first feedback edge (22 ns instead of 34 ns), and takes the ref2x edges before the releases from the reference path alone, run beside it, which gives the edges of the whole loop within 0.2 ps. Each bench was run alone with `signoff sim` at each corner, before and after (user time; other work shared the machine, and the two ten-cycle runs of cycles, whose releases move by less than 0.2 ps, took 311 to 343 s each in both sets):

| Bench | CPU before, tt / ss / ff | CPU after | Wall before | Wall after |
|---|---|---|---|---|
| cycles | 818 / 785 / 760 s | 742 / 703 / 765 s | 7:57 / 7:42 / 7:24 | 6:49 / 6:17 / 7:05 |
| ref_loss | 773 / 688 / 773 s | 468 / 479 / 503 s | 12:55 / 11:29 / 12:55 | 7:49 / 7:59 / 8:33 |

The ref_loss timing run took 389, 333 and 388 s before and 108, 92 and 109 s after; the cycles timing run took 105, 95 and 86 s before and 61, 46 and 59 s after, with 15 to 22 s for the reference path beside it. ref_loss printed the same figures at each corner, and its second deck is unchanged. cycles printed the same band, lock voltage, gain, first errors, divide ratio and sign; its vtune moves differ by at most 8 µV, from vtune ripple read at a time that moves with the sub-picosecond change of the releases. The two ten-cycle runs of the whole loop, 123 ns each, are now 85 to 90 % of the CPU of cycles, and the lock search about 3 %. The whole CI has not been run again.

The loop, cycles and spur benches run the loop at a 10 ps largest step (about 25 points a VCO cycle). At that step the trapezoidal rule lowers the simulated VCO frequency by about 0.5 %, so they find their band and lock voltage with oscillator runs at the same step. The tuning figures come from vco_tune at 4 ps.

## Commands

The tests run the unit tests of the measurement code and the model, then the whole sign-off, then print the open items:

    make test

The whole transistor loop at typical, run until settled, and its lock transient in `doc/lock_transient.png`:

    make loop

One bench at one corner, while designing: `make bench BENCH=vco_tune CORNER=ss`. `make plots` redraws the tuning curves at the three corners. `make logic` synthesises `pll_ctrl` with Yosys, checks that it has no latches, and runs its testbench.

## Tools

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog and Yosys (with `read_slang`), Python 3 with NumPy, SciPy, matplotlib, pytest and cocotb (installed into `build/venv` by the Makefile), and the sign-off command `signoff`. Sign-off holds every figure to the specification's limits at the typical, slow and fast corners. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which CI prints.
