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

The VCO core is drawn and every bench that contains it simulates its extracted netlist (see VCO core layout below). The other blocks are schematics, and the model takes its parameters from runs of the same blocks at the same corner, as the Source column says. The corners are tt (1.2 V, 27 C), ss (1.14 V, 105 C, worst-case passives) and ff (1.26 V, -40 C, best-case passives).

"CI run" is the clean-clone run of `.ci/run` on commit d7037e9 (`make test`: the VCO core's own sign-off, `signoff run -j 3 -v signoff/vco_core.toml`, then `signoff run -j 4 -v signoff/kalsampleclock.toml`), and the bench named in each row made the figure. The VCO core's sign-off passed. The main run ended SIGNOFF FAIL on four items: lock_typical_held at 10.96 ps, the bandwidth at ff (3.08 MHz), the relock at ff (2.83 µs), and the pump current fault, which cannot be caught while the bandwidth row already fails. The top varactor of that commit (24 µm) caused the two ff rows, and it was replaced after the run (see VCO core layout). The second table gives the benches that the change touches, rerun on the current design with `signoff sim` at each corner. The whole CI has not been run on it.

| Row | Limit | tt | ss | ff | Source, bench |
|---|---|---|---|---|---|
| lock_typical_start | ≥ 1000 ps | 1274 | | | transistors, loop |
| lock_typical_final | ≤ 100 ps | 65.8 | | | transistors, loop |
| lock_typical_held | ≤ 10 ps | 10.96, failed | | | transistors, loop |
| agreement_typical | ≤ 20 % | 4.14 | | | model against transistors, loop |
| power | ≤ 36 mW | 17.14 | | | transistors, loop |
| static_phase_error | ≤ 50 ps | 22.1 | 24.2 | 18.5 | schematic, pfd_cp |
| static_phase_error_mismatch | ≤ 50 ps, 20 samples | 38.5 worst | | | schematic, pfd_cp |
| tune_low | ≤ 3.92 GHz | 3.687 | 3.541 | 3.840 | extracted VCO core, vco_tune |
| tune_high | ≥ 4.08 GHz | 4.277 | 4.136 | 4.414 | extracted VCO core, vco_tune |
| band_overlap | ≥ 30 % | 59.3 | 53.9 | 63.2 | extracted VCO core, vco_tune |
| vco_stress, vtune 0 to VDD | ≤ 1.3 V | 1.221 | 1.156 | 1.284 | extracted VCO core, vco_tune |
| jitter, 10 kHz to 20 MHz | ≤ 1500 fs (stretch 1200) | 273 | | | model, estimate from device noise, model |
| doubler_gain (stretch) | ≥ 2 dB | 2.33 | | | model, model |
| spur_125m, 40 / 60 % duty | ≤ -45 dBc | -81.1 / -85.4 | -81.4 / -86.9 | -81.7 / -84.7 | schematic with the corner's VCO gain, spur |
| spur_62m5, 40 / 60 % duty | ≤ -40 dBc | -69.4 / -74.2 | -61.4 / -61.4 | -110.1 / -90.0 | schematic with the corner's VCO gain, spur |
| bandwidth | 1.2 to 2.8 MHz | 2.30 | 2.01 | 3.08, failed | model, model |
| phase_margin | ≥ 50° | 56.0 | 58.0 | 51.4 | model, model |
| cold_lock | ≤ 40 µs | 19.6 | 19.6 | 19.6 | model, model |
| relock (stretch 0.5 µs) | ≤ 2 µs | 1.63 | 1.54 | 2.83, failed | model, model |
| lock_start | ≥ 1000 ps | 1101 | 1107 | 1105 | behavioural oscillator and dividers, settle |
| lock_final | ≤ 100 ps | 58.6 | 76.5 | 35.3 | as above, settle |
| lock_held | ≤ 10 ps | 14.5 (open) | 5.0 | 4.2 | as above, settle |
| agreement | ≤ 20 % | 2.5 | 4.5 | 2.9 | model against the settle run |
| cycles_count | 31.99 to 32.01 | 32.000 | 32.000 | 32.000 | transistors, cycles |
| cycles_sign | 1 | 1 | 1 | 1 | transistors, cycles |
| logic_cases, logic_failures, logic_reset_unknown | ≥ 6, 0, 0 | 13, 0, 0 | | | RTL, logic |
| band_lock_step (own row) | ≤ 0.32 V | 0.246 | 0.252 | 0.252 | extracted VCO core, vco_tune |
| tuning_range, the VCO core's own row | ≥ 0 MHz | 197.2 | 55.6 | 79.8 | extracted VCO core, vco_tune --range |
| trim_sign (own row), 40 / 60 % duty | 1 | 1 / 1 | 1 / 1 | 1 / 1 | schematic, spur |
| ref_loss_hold (own row) | ≤ 8 ns | 4.59 | 4.86 | 4.42 | schematic, ref_loss |
| ref_loss_droop (own row) | ≤ 3 mV | 1.18 | 0.71 | 1.93 | schematic, ref_loss |

"Transistors" is every block as transistors with the extracted VCO core. The jitter and doubler rows are judged at tt only by the limits. The flow rows wait for the OpenROAD flow of `pll_ctrl`. Every row that is not met, and every part not built yet, is listed with its reason and best figure in `signoff/pending`, which CI prints.

On the current design (commit e987ddb, top varactor 16 µm and top ladder tap at 0.857 of VDD), `signoff sim signoff/kalsampleclock.toml vco_tune` and `model` at each corner, and `signoff run signoff/vco_core.toml`, gave:

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| tune_low | ≤ 3.92 GHz | 3.697 | 3.551 | 3.849 |
| tune_high | ≥ 4.08 GHz | 4.285 | 4.144 | 4.422 |
| band_overlap | ≥ 30 % | 55.6 | 48.7 | 61.1 |
| vco_stress | ≤ 1.3 V | 1.228 | 1.157 | 1.287 |
| band_lock_step | ≤ 0.32 V | 0.270 | 0.278 | 0.247 |
| tuning_range (VCO core) | ≥ 0 MHz | 205.3 | 63.7 | 71.0 |
| bandwidth | 1.2 to 2.8 MHz | 2.34 | 1.68 | 2.46 |
| phase_margin | ≥ 50° | 59.4 | 60.5 | 59.2 |
| relock | ≤ 2 µs | 1.32 | 1.50 | 1.20 |
| cold_lock | ≤ 40 µs | 21.7 | 19.6 | 19.6 |
| jitter | ≤ 1500 fs | 274 | 340 | 196 |

The VCO core's configuration passed there as well (DRC, LVS, its row and its fault). On the same design, settle at tt gave 14.3 ps of pair-mean drift (lock_held, open) and 2.4 % agreement, cycles at ff gave 32 and the right sign, and spur at ff and 40 % duty gave -72.8 dBc at 62.5 MHz. The model's VCO gain across the vtune window is now 159 to 200, 155 to 220 and 155 to 168 MHz/V at tt, ss and ff, against 98 to 273 and 44 to 266 MHz/V at tt and ff in the CI run. The whole transistor loop at tt on this design (`signoff sim signoff/kalsampleclock.toml loop --corner tt`, 4824 s of CPU) started 1279 ps late and ended with 66.4 ps as the largest error of the last 16 comparisons, 10.03 ps of pair-mean drift, still over the 10 ps limit and listed in `signoff/pending`, 4.85 % agreement with the model and 17.14 mW.

The VCO gain at the band that locks 4.0 GHz nearest mid-range (three-point slope at a 4 ps step, vco_tune) is 136, 151 and 121 MHz/V at tt, ss and ff on the current design, against 144, 164 and 125 MHz/V in the CI run and 150, 162 and 135 MHz/V on the last schematic before the layout. At the 10 ps step of the loop runs the lock point moves, and the CI run's cycles bench measured 142, 230 and 145 MHz/V there. The model's parabola through three oscillator runs gives 190, 169 and 161 MHz/V at the lock points, and the phase margin row takes the worst of the lock point and the two ends of the window.

The jitter is an estimate from device noise and simulated sensitivities, since ngspice devices are silent in transient. At tt the pump gives 248 fs of the 274 fs, R1 65 fs, the VCO 64 fs and R3 43 fs (model on the current design). Its phase noise by source is `doc/phase_noise.png`.

The whole transistor loop at tt runs inside CI: the duty code is preset to the value that the SAR finds on the reference path alone (code 2 at tt), the run starts about 1.1 ns late and lasts 1.35 µs after the first comparison. In the CI run of d7037e9, with the extracted VCO core, it started 1274 ps late and ended with 65.8 ps as the largest error over the last 16 comparisons and 10.96 ps of pair-mean drift over the last 8 pairs, over the 10 ps limit, at 17.14 mW. The model's phase-step response follows its pair means within 4.14 % of the start error (rms), with the pump current and vtune load that the same run measures. `doc/lock_transient.png` shows the same run on the current design (10.03 ps of drift, above). The same loop with a behavioural oscillator and dividers settles more slowly at tt (lock_held above), which stays open.

The tuning curves at the three corners are in `doc/tuning_curves.png` (vco_tune on the current design, extracted core, `signoff sim` at each corner).

## VCO core layout

The VCO core with its switched bank is the one drawn block. `layout/vco_core.py` draws it with klayout.db from the kit's PCells (nmos, pmos, cmim, rppd, ptap1, ntap1) and wires it itself, and `make layout` writes `build/layout/vco.gds` and the picture `doc/vco_layout.png`. The tank is mirrored about the centre line: the two TopMetal1 buses of outp and outn run up the middle, with the pair at the bottom, the three varactor groups and the four bank bits in rows above it and the fixed cap across the top. Each row has its coupling or bank caps outside the buses and its varactors or switch on the centre line under them, joined to the caps' bottom plates through Metal5 tabs. The bank drivers and their decoupling caps sit to the left, the tail filter cap and the enable gates below them, and the varactor bias ladder with its caps to the right. The coil stays the pi model of `analog/coil.sp` outside the cell, on outp, outn and vdd.

Its own configuration, `signoff/vco_core.toml`, holds the core alone: DRC with the kit's KLayout deck, LVS and capacitance extraction through Magic, one row on the tuning range at tt, ss and ff with the loop's loads, and a layout fault (bank bit 2's gate bar left off its driver, `tests/faults/bank_gate_open.patch`) that LVS must refuse. Magic extracts every gate finger as its own transistor, about 460 of them, which would nearly double the device count of the whole-loop run. `layout/merge_fingers.py` folds fingers that share every net and parameter back into one multi-finger device (42 in all) and keeps every wiring capacitor, and both configurations simulate that netlist (`extracted`), which signoff matches against the schematic and against Magic's capacitance.

In the CI run the core of commit d7037e9 passed the kit's DRC with no violation and LVS with its 87 schematic devices and 12 ports matched. It covers 39 086 µm² (about 270 by 145 µm, most of it MIM), and its extracted wiring adds 794.8 fF, of which 70.3 fF on outp and 73.8 fF on outn, so the two tank halves differ by about 0.1 % of a side's tank capacitance. The tuning range row of its own configuration is met at every corner, 55.6 MHz past the range at ss (vco_core).

The estimated wire loads of the schematic (0.5 Ω in series with the tank and the tap, 20 fF on each tank node and a few fF on the inner nodes) are gone, and the coil now joins outp, outn and vdd directly. Against the bare schematic of the CI run's circuit (`signoff sim signoff/kalsampleclock.toml vco_tune --schematic` at each corner, run separately on commit d7037e9), the extracted core runs 43.0, 45.8 and 36.3 MHz lower at the top of band 15 at tt, ss and ff (4.320 to 4.277, 4.181 to 4.136 and 4.450 to 4.414 GHz) and 4.3, 6.1 and 0.2 MHz lower at the bottom of band 0. The wiring adds most where the tank capacitance is smallest, so the upper end moves and the lower end hardly does. The upper end at ss kept 56 MHz above 4.08 GHz in the CI run, and 64 MHz on the current design, so the bands were not recentred.

The first extraction put the top varactor group's oxide at 1.322 V at ff with vtune at ground. Growing that varactor from 16 to 24 µm met the stress row (1.284 V) and every tuning row in the CI run, but raised the gain at the top of the window so far that the model's bandwidth at ff read 3.08 MHz and its relock 2.83 µs, both over their limits. The varactor is back at 16 µm and the top ladder tap moved from 0.885 to 0.857 of VDD instead (see `doc/failures/`). Its tuning and model figures are in the second table of Results. On it the core's wiring is 787.4 fF (vco_core, run on commit e987ddb).

Against the last run on the schematic core (the clean-clone CI run of commit b36396d), the loop figures moved little on the current design: bandwidth 2.30, 1.86 and 1.75 MHz became 2.34, 1.68 and 2.46 MHz at tt, ss and ff, phase margin 57.2, 59.3 and 54.9° became 59.4, 60.5 and 59.2°, relock 1.63, 1.56 and 1.72 µs became 1.32, 1.50 and 1.20 µs, and jitter 280, 365 and 181 fs became 274, 340 and 196 fs (model runs of the second table). In the CI run of commit d7037e9 the whole transistor loop at tt drew 17.14 mW instead of 16.85 mW and its pair-mean drift rose from 9.48 to 10.96 ps.

## Benches and run time

Each bench writes its own decks and runs ngspice with one thread a run, at most two runs at a time, one folder a run. `make test` first builds the layout and signs off the VCO core (`signoff run -j 3`, under a minute), then runs `signoff run -j 4` on the whole design, so at most eight ngspice processes run together, and the loop run, which signoff starts first, keeps a core to itself.

| Bench | What it runs | Wall time a corner, CI run of b36396d unless marked |
|---|---|---|
| loop | the duty-code search beside the pump runs and the band search and lock voltage from oscillator runs at the loop's 10 ps step, the reference path alone and an aim run of the loop deck to its first feedback edge, then the whole transistor loop 1.35 µs from 1.03 ns late, and the model's step response; tt only | 83 min, 4919 s of CPU; 5158 s of CPU with the extracted core (CI run of d7037e9) |
| pfd_cp | PFD and pump with vc held at 0.35, 0.5 and 0.65 of VDD, secant search of the input offset for zero net charge, step free between edges up to 20 ps; 20 mismatch samples at tt | 1 min, and 11 min for the 20 samples |
| vco_tune | 16 bands at vtune 0.30 V, VDD/2 and VDD − 0.30 V, and bands 0 and 15 at vtune 0 and VDD for stress, 6 ns each at a 4 ps step, with the divider, converter, output buffer and bias as loads | 5 to 6 min |
| model | oscillator, pump, noise, impulse-sensitivity, standby-droop and load runs, then the model | 5 to 6 min, about 10 min of CPU |
| spur | lock point and trim SAR at the row's reference duty, then the trimmed reference path, PFD, pump and filter with a behavioural oscillator of the corner's gain in steady lock | 8 to 9 min a duty |
| settle | the model's runs, then the loop with a behavioural oscillator and dividers 1.35 µs from about 1.1 ns at a 40 ps step | 15 min, about 18 min of CPU |
| cycles | lock point, a timing run of the loop to the first feedback edge beside a run of the reference path alone, then ten comparison cycles started 300 ps early and 300 ps late | 8 to 9 min |
| ref_loss | reference path, PFD, pump, filter and sampler with the hold gate: a timing run to the release, then the reference stopped in lock | 13 to 14 min |
| logic | cocotb cases and the reset test on Icarus | 1 min, no corner |
| vco_tune --range (VCO core) | band 0 at vtune 0.30 V and band 15 at VDD − 0.30 V, as vco_tune | 30 s, all corners (CI run of d7037e9) |

The CI run of commit d7037e9 took 116 minutes (1:55:29) of wall time and 454 minutes (27 231 s) of CPU (user plus system time of `.ci/run`), on 8 cores. The VCO core's sign-off took under a minute, the main spec check 88 min, bounded by the loop run, and the three faults 26 min, the pump polarity fault rerunning cycles at each corner in turn. In its last 20 minutes other runs (vco_tune and model at single corners, at lower priority) shared the machine. That is under the two hours that CI may take by only about 4 minutes, and the CPU total is well over the 300 minutes that would let CI land on a machine with fewer cores. The loop run alone is 86 CPU minutes, and the settle, spur, fault and sampled runs make up most of the rest. The previous CI run, of commit b36396d on the schematic core, took 1:50:44 and 27 209 s.

Since the CI run of b36396d two benches simulate less, with the same figures. ref_loss ends its timing run at the release, 50 ns, instead of running the whole 220 ns window, since the alignment reads only the ref2x edges before the release; its second run is unchanged. cycles runs the whole loop in its timing run only to the first feedback edge (22 ns instead of 34 ns), and takes the ref2x edges before the releases from the reference path alone, run beside it, which gives the edges of the whole loop within 0.2 ps. Each bench was run alone with `signoff sim` at each corner, before and after (user time; other work shared the machine, and the two ten-cycle runs of cycles, whose releases move by less than 0.2 ps, took 311 to 343 s each in both sets):

| Bench | CPU before, tt / ss / ff | CPU after | Wall before | Wall after |
|---|---|---|---|---|
| cycles | 818 / 785 / 760 s | 742 / 703 / 765 s | 7:57 / 7:42 / 7:24 | 6:49 / 6:17 / 7:05 |
| ref_loss | 773 / 688 / 773 s | 468 / 479 / 503 s | 12:55 / 11:29 / 12:55 | 7:49 / 7:59 / 8:33 |

The ref_loss timing run took 389, 333 and 388 s before and 108, 92 and 109 s after; the cycles timing run took 105, 95 and 86 s before and 61, 46 and 59 s after, with 15 to 22 s for the reference path beside it. ref_loss printed the same figures at each corner, and its second deck is unchanged. cycles printed the same band, lock voltage, gain, first errors, divide ratio and sign; its vtune moves differ by at most 8 µV, from vtune ripple read at a time that moves with the sub-picosecond change of the releases. The two ten-cycle runs of the whole loop, 123 ns each, are now 85 to 90 % of the CPU of cycles, and the lock search about 3 %. The CI run of d7037e9 includes both changes.

The loop, cycles and spur benches run the loop at a 10 ps largest step (about 25 points a VCO cycle). At that step the trapezoidal rule lowers the simulated VCO frequency by about 0.5 %, so they find their band and lock voltage with oscillator runs at the same step. The tuning figures come from vco_tune at 4 ps.

## Commands

The tests run the unit tests of the measurement code and the model, then the whole sign-off, then print the open items:

    make test

The whole transistor loop at typical, run until settled, and its lock transient in `doc/lock_transient.png`:

    make loop

The VCO core's GDS, its extracted and folded netlist and `doc/vco_layout.png` (`make test` and `make bench` make them first):

    make layout

One bench at one corner, while designing: `make bench BENCH=vco_tune CORNER=ss`. `make plots` redraws the tuning curves at the three corners. `make logic` synthesises `pll_ctrl` with Yosys, checks that it has no latches, and runs its testbench.

## Tools

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog and Yosys (with `read_slang`), Python 3 with NumPy, SciPy, matplotlib, pytest and cocotb (installed into `build/venv` by the Makefile), a Python with KLayout's `klayout` module named by `$PYTHON_EXE` for the layout, and the sign-off command `signoff`, which runs the kit's KLayout DRC deck and Magic and netgen for extraction and LVS. Sign-off holds every figure to the specification's limits at the typical, slow and fast corners. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which CI prints.
