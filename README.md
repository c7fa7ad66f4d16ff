# kalsampleclock

kalsampleclock is a 4.0 GHz integer-N charge-pump PLL for the sampling clock of a high-speed ADC, on IHP SG13G2 at 1.2 V. A 62.5 MHz reference is trimmed for duty cycle and doubled to a 125 MHz comparison rate by a delay-and-XOR doubler, so the loop divides by N = 32 (a CML divide-by-2 and a TSPC divide-by-16). Halving N lowers the N-scaled in-band noise of detector, pump and filter by 6 dB, and the doubled comparison rate costs about 3 dB of pump noise. A tri-state PFD of custom TSPC flops drives a current-steering pump into a passive third-order filter, which tunes an NMOS cross-coupled LC VCO with a 4-bit cap bank. The output leaves through a CML buffer. The control logic `pll_ctrl` runs the band search and the duty trim, detects lock, keeps the VCO in holdover while the reference is lost and relocks when it returns, and holds the registers. In standby the pump is held, the filter capacitor is isolated and the VCO and dividers power down, so the codes and the tuning voltage survive for a fast relock.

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

The VCO core is drawn and every bench that contains it simulates its extracted netlist (see VCO core layout below). The other analog blocks are schematics, and the model takes its parameters from runs of the same blocks at the same corner, as the Source column says. The logic is synthesised, placed and routed (see Logic below). The corners are tt (1.2 V, 27 C), ss (1.14 V, 105 C, worst-case passives) and ff (1.26 V, -40 C, best-case passives).

"CI run" is the clean-clone run of `.ci/run` on commit 9a84f6c (`make test`: the VCO core's own sign-off, `signoff run -j 3 -v signoff/vco_core.toml`, then `signoff run -j 4 -v signoff/kalsampleclock.toml`), and the bench named in each row made the figure. Both sign-offs ended SIGNOFF PASS and `.ci/run` exited 0. Every row passed, and the three faults were caught: the swapped pump inputs by pump_sign at every corner, three times the always-on mirror leg by pump_current_up (673 to 775 µA over the corners), and the trim sign by the logic bench. `signoff/pending` still lists the parts and design targets that are not met or not built.

A later clean-clone run of `.ci/run` on commit 80f9188, with the release state code, its calibration, the relock count from the wake request and the ref_return bench at three corners, also exited 0 with both sign-offs at SIGNOFF PASS, 48 of 48 rows met and the three faults caught in 231 s. It took 129.6 min and 567 CPU min, past the 120 min that CI allows, while a further ref_return run at ss ran beside it. The table above keeps the figures of 9a84f6c. The rows that moved or are new read, at tt, ss and ff: relock 1.408, 1.504 and 1.176 µs; cold lock 31.26, 29.18 and 29.18 µs, of which 9.17 µs is the release calibration at its longest; release_step 0.1 ps at every corner; ref_return, no PFD pulse before the release and the pump settled 100.0, 93.2 and 106.9 ns before it; 30 logic cases with no failure; flow setup slack 0.201 ns and hold slack 0.098 ns. To bring CI back within its time, the ref_return rows are judged at tt only from the next commit on, and ss and ff are run with `signoff sim` outside CI. The whole CI has not been rerun since that change.

| Row | Limit | tt | ss | ff | Source, bench |
|---|---|---|---|---|---|
| lock_typical_start | ≥ 1000 ps | 1030 |  |  | transistors, loop |
| lock_typical_final | ≤ 100 ps | 55.0 |  |  | transistors, loop |
| lock_typical_held | ≤ 10 ps | 7.18 |  |  | transistors, loop |
| agreement_typical | ≤ 20 % | 4.29 |  |  | model against transistors, loop |
| power | ≤ 36 mW | 17.26 |  |  | transistors, loop |
| static_phase_error | ≤ 50 ps | 13.2 | 16.0 | 17.2 | schematic, pfd_cp |
| static_phase_error_mismatch | ≤ 50 ps, 20 samples | 28.0 worst |  |  | schematic, pfd_cp |
| tune_low | ≤ 3.92 GHz | 3.697 | 3.551 | 3.849 | extracted VCO core, vco_tune |
| tune_high | ≥ 4.08 GHz | 4.285 | 4.144 | 4.422 | extracted VCO core, vco_tune |
| band_overlap | ≥ 30 % | 55.6 | 48.7 | 61.1 | extracted VCO core, vco_tune |
| vco_stress, vtune 0 to VDD | ≤ 1.3 V | 1.228 | 1.157 | 1.287 | extracted VCO core, vco_tune |
| jitter, 10 kHz to 20 MHz | ≤ 1500 fs (stretch 1200) | 317 |  |  | model, estimate from device noise, model |
| doubler_gain (stretch) | ≥ 2 dB | 2.55 |  |  | model, model |
| spur_125m, 40 / 60 % duty | ≤ -45 dBc | -86.4 / -88.2 | -84.0 / -88.1 | -82.9 / -86.4 | schematic with the corner's VCO gain, spur |
| spur_62m5, 40 / 60 % duty | ≤ -40 dBc | -67.3 / -72.4 | -62.2 / -62.1 | -73.0 / -73.4 | schematic with the corner's VCO gain, spur |
| bandwidth | 1.2 to 2.8 MHz | 2.36 | 2.17 | 2.09 | model with the measured filter, model |
| phase_margin | ≥ 50° | 59.3 | 56.6 | 59.6 | model with the measured filter, model |
| cold_lock | ≤ 40 µs | 21.7 | 19.7 | 19.7 | model, model |
| relock (stretch 0.5 µs) | ≤ 2 µs | 1.31 | 1.52 | 1.16 | model, model |
| lock_start | ≥ 1000 ps | 1103 | 1119 | 1102 | fitted behavioural oscillator and dividers, settle |
| lock_final | ≤ 100 ps | 51.3 | 73.6 | 36.5 | as above, settle |
| lock_held | ≤ 10 ps | 7.17 | 6.43 | 8.44 | as above, settle |
| agreement | ≤ 20 % | 2.61 | 3.21 | 3.18 | model against the settle run |
| cycles_count | 31.99 to 32.01 | 32.000 | 32.000 | 32.000 | transistors, cycles |
| cycles_sign | 1 | 1 | 1 | 1 | transistors, cycles |
| logic_cases, logic_failures, logic_reset_unknown | ≥ 6, 0, 0 | 25, 0, 0 |  |  | RTL, logic |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, ≥ 0 ns, ≥ 0 ns | 0, 0.175, 0.082 |  |  | pll_ctrl routed, slow and fast corners in one run, flow |
| band_lock_step (own row) | ≤ 0.32 V | 0.270 | 0.278 | 0.247 | extracted VCO core, vco_tune |
| trim_sign (own row), 40 / 60 % duty | 1 | 1 / 1 | 1 / 1 | 1 / 1 | schematic, spur |
| ref_loss_hold (own row) | ≤ 8 ns | 4.59 | 4.86 | 4.42 | schematic, ref_loss |
| ref_loss_droop (own row) | ≤ 3 mV | 1.42 | 0.86 | 2.31 | schematic, ref_loss |
| ref_return_pfd_pulses (own row) | 0 | 0 |  | 0 | schematic with realign, ref_return, `signoff sim` on bb99d6e at tt and 606fa64 at ff |
| ref_return_pump_settled (own row) | ≥ 0 ns | 100.0 |  | 106.9 | as above |
| replica_margin (own row), worst of vc 0.35, 0.5, 0.65 VDD | ≥ 60° | 86.8 | 85.2 | 85.8 | schematic, cp_loop |
| dummy_margin (own row), same | ≥ 60° | 71.6 | 73.8 | 69.6 |
| sink_margin (own row), same | ≥ 60° | 116.2 | 110.0 | 124.7 | schematic, cp_loop | schematic, cp_loop |
| pump_sign (own row) | 1 | 1 | 1 | 1 | transistors, pump_sign |
| release_step (own row), 8 release state codes | ≤ 20 ps | 4.6 | 6.5 | 3.7 | schematic dividers from an ideal tank, divider_release (`signoff sim`, commit 3cae2a7, not in the CI run) |
| release_margin (own row), tank phase from the retimed release to div2_cml's runt window | ≥ 90° | 83.0 | 119.5 | 40.8 | schematic, realign_phases (`signoff sim`, tt on 3cae2a7, ss on c6b5f5e, ff on 70e80a0), missed at tt and ff |
| realign_error (own row), worst first fb error over the tank phase at the calibrated code | ≤ 300 ps | 116.5 (code 4) | missed, not completed | 210.9 (code 3) | schematic, realign_phases (`signoff sim`, tt on 3cae2a7, ss on c6b5f5e stopped after code 1, ff on 70e80a0) |
| pump_current_up (own row) | 380 to 420 µA | 400.8 | 396.2 | 405.8 | schematic with an ideal 50 µA bias, cp |
| pump_current_down (own row) | 380 to 420 µA | 400.5 | 396.1 | 405.1 | schematic with an ideal 50 µA bias, cp |
| pump_match (own row) | ≤ 5 % | 0.42 | 0.22 | 0.87 | schematic with an ideal 50 µA bias, cp |
| loop_tone (own row) | ≤ -60 dBc | -64.8 |  |  | transistors, loop |
| loop_vbp_ripple (own row) | ≤ 1 mV | 0.25 |  |  | transistors, loop |
| settle_tone (own row) | ≤ -60 dBc | -72.8 | -70.8 | -70.5 | fitted behavioural oscillator and dividers, settle |
| vbp_ripple (own row) | ≤ 1 mV | 0.26 | 0.33 | 0.37 | as above, settle |

"Transistors" is every block as transistors with the extracted VCO core. The jitter and doubler rows are judged at tt only by the limits, and the whole transistor loop runs at tt only. Every row that is not met, and every part not built yet, is listed with its reason and best figure in `signoff/pending`, which CI prints.

The VCO gain at the band that locks 4.0 GHz nearest mid-range (three-point slope at a 4 ps step, vco_tune) is 136, 151 and 121 MHz/V at tt, ss and ff (bands 9, 13 and 4), against 142, 157 and 128 MHz/V on the bare schematic of the same circuit (bands 8, 12 and 4). At the 10 ps step of the loop runs the lock point moves, and the cycles bench measured 173, 198 and 145 MHz/V there. The model's parabola through three oscillator runs gives 190, 169 and 161 MHz/V at its lock points, and 159 to 200, 155 to 220 and 155 to 168 MHz/V across the vtune window. The phase margin row takes the worst of the lock point and the two ends of the window.

### Charge pump

The pump holds three amplifier loops. The replica loop sets the source bias vbp so that the replica drain follows vc, the sink amplifier sets the sink bias vbn so that the sink reference's drain follows vc, and the dummy buffer holds the steering node at vc. Each is compensated by a Miller capacitor with a zero resistor in series (1.9 pF and 3.3 kΩ from vbp to the replica drain and from vbn to the sink reference's drain, 1 pF and 2 kΩ in the buffer). The input mirror's legs and its 50 µA reference sit under cascodes, so every copy in the chain works at its reference's drain voltage, which brought the current at code 2 from 361 and 430 µA at ss and ff to 396 and 406 µA (see `doc/failures/`). The cp_loop bench finds each loop's gain from two `.ac` runs, one with voltage and one with current injected at a probe of 0 V and 0 A inside the pump (double injection, which holds with loading on both sides of the probe), at vc of 0.35, 0.5 and 0.65 VDD. In the CI run the replica loop had 85.2 to 88.9° of margin, the sink amplifier's loop 110.0 to 130.4° and the dummy buffer 69.6 to 78.0° over those points and the three corners. Before the compensation the replica loop crossed 0 dB at 90 to 182 MHz with about 0° of margin and limit-cycled (see `doc/failures/`). The wake bench, run with `signoff sim` on commit d15973b and not in CI, shows vbp within 5 mV of its final value 56 ns after the hold release at ss and 32 ns at ff, inside the 5 ref_clk cycles (80 ns) that the logic waits, and the sink amplifier's bias vbn settled in 6 to 16 ns in a transient of the pump alone (`signoff sim`, commit 62ff1a4).

In the settled loop vbp moves by about 20 mV during each comparison and returns before the next (`doc/lock_transient.png`). Sampled 1 ns before each rising ref2x edge it moves by 0.25 mV over the last 64 comparisons at tt (loop_vbp_ripple) and by 0.26 to 0.37 mV in the settle runs. The static phase error fell from 22.1, 24.2 and 18.5 ps to 12.6, 15.4 and 9.7 ps at tt, ss and ff with the compensation (CI run of 7c5ed5a), and the mismatch worst from 38.5 to 28.2 ps. With the cascoded mirror and the sink amplifier the CI run reads 13.2, 16.0 and 17.2 ps and 28.0 ps. The rise at ff is the search's own resolution at vc 0.65 VDD, where its last run leaves 4.3 fC a cycle, and a sweep of the fb offset from -30 to 30 ps there puts the zero near -16 ps on the pump before and after the change (`signoff sim`). The pump's share of the jitter rose from 248 to 295 fs at tt with the compensation.

The pump_sign bench runs the pll subcircuit twice from vtune VDD/2, once with the dividers held in reset and a ref2x edge after the PFD's release, once with the reference held low and the dividers' first fb edge. vc and vtune must move the right way by more than 10 mV within 3 ns of each edge. With the cp bench's ideal 50 µA bias the pump current at code 2 and vc 0.6 V is 400.8, 396.2 and 405.8 µA at tt, ss and ff. With the bias block in the loop it is 415, 351 and 490 µA at the lock points (model), because the bias block's own 50 µA moves with the corner.

### Loop filter in the model

The model bench measures the loop filter at each corner in one small-signal run of the lpf cell, with hold and preset low at the lock voltage that the bench finds. R1 includes the hold switch, which is 6.8, 15.6 and 6.2 % of R1 at the tt, ss and ff lock points and up to 13.1, 16.5 and 9.7 % across the vtune window, so the model uses the measured R1 (3.92, 4.83 and 3.48 kΩ) and the measured C1 (130.8, 143.9 and 117.7 pF), C2, R3 and C3 in place of the design values wherever it uses the filter. Against the nominal filter this moved the bandwidth at ss from 1.68 to 2.00 MHz and the phase margin from 60.5 to 57.6° (CI run of 7c5ed5a).

### Relock and cold lock in the model

Relock is counted from the wake request, the write that clears standby, as the logic runs it. The standby bit reaches the sequencer through a two-flop synchroniser and leaves standby on the next ref_clk edge, 3 cycles at most. The sequencer then waits WAKE_WAIT_CYCLES with en high and PUMP_SETTLE_CYCLES with hold released, and its registered wake output rises one cycle later. realign's two flops on falling ref2x edges and its latch on the next rising edge take at most three ref2x periods, and the first comparison is one period after the release. The model reads the two waits from `rtl/pll_seq.sv` through the overrides of `rtl/pll_ctrl.sv`, so with 7 and 5 cycles the first comparison comes 0.288 µs after the request. The figures below were made with the former waits of 13 and 7 cycles, 0.416 µs. The loop then settles to within 10 ps from the realignment error, with the corner's measured filter, pump current, lowest gain in the window and standby droop. The VCO start does not enter, because the logic does not wait for it, and the bench prints the start wait's margin over it instead.

The realignment error comes from the model bench's own runs at the corner. realign is fed by a ref2x source and a wake step, and its divider reset releases div2_cml, cml2cmos and div16_tspc, driven from an ideal tank at the corner's supply as in the divider_release bench (0.175 V a side through 100 Ω, the pll's wire loads). A short run with the tank at rest finds the release time, and four runs then put the tank at 0, 90, 180 and 270° at the release. Each first fb edge is read against its nearest rising ref2x edge, as in the wake bench, positive when late. The edges of ref2x before the release edge come 1 ns apart, so that the synchroniser passes wake quickly, and the release edge and the next one are 8 ns apart. Against the same bench with ref2x at 8 ns throughout (commit 3e312b7), the eight first errors at tt agree within 0.01 ps.

The release code is chosen by the search of `pll_seq`, with the four phases as its trials. It starts at CAL_START_CODE and moves one code up for a positive score (late) and one down for a negative one, until the sign flips, the score is zero, CAL_STEPS moves are made or the code range ends. At a flip the code whose score is nearer zero is kept, then the one with more errors inside the sampler's window, then the early one. The window is taken as the sampler's design value of 110 ps (its block bench measures 89 to 117 ps over the corners), because only a tie of the scores reads it. CAL_START_CODE and CAL_STEPS are read from `rtl/`.

Over a whole tank cycle the first error spans at most one VCO cycle, so relock starts from two bounds at the chosen code: a late bound of the earliest error plus 250 ps and an early bound of the latest error less 250 ps. Relock is the longer of the two settlings. Where the four errors spread over more than one VCO cycle, the bound does not hold and relock is left unmeasured, so its row fails. A missing or garbled release record fails the bench.

The release runs go four at a time (`MODEL_RELEASE_WORKERS` lowers the count), and each code that the search visits costs four of them. The bench prints their CPU as `realign_cpu_s` beside its total `cpu_s`. The release runs and the search live in `benches/divider_release.py` (`calibrated_release`), which the ref_return bench calls as well. After they moved there, `signoff sim` of the model bench at tt on bb99d6e, with one run at a time (`MODEL_WORKERS` and `MODEL_RELEASE_WORKERS` at 1), repeated every printed release figure, both bounds and relock of the table below, and took 520 s of CPU, 166 s of it in the release runs.

`signoff sim` of the model bench on commit 52ba5bb gives these figures, with two release runs at a time.

| Figure | tt | ss | ff |
|---|---|---|---|
| codes tried, with their scores | 3 (−2), 2 (+4) | 3 (+4), 4 (−2) | 3 (−4), 2 (0) |
| release code | 3 | 4 | 2 |
| first fb error at 0, 90, 180 and 270° | −57.4, −119.9, −182.4, +5.1 ps | −110.3, −172.8, +14.7, −47.8 ps | +68.2, +5.4, −57.1, −119.6 ps |
| late bound, relock from it | +67.6 ps, 0.992 µs | +77.2 ps, 1.032 µs | +130.4 ps, 1.216 µs |
| early bound, relock from it | −244.9 ps, 1.496 µs | −235.3 ps, 1.592 µs | −181.8 ps, 1.312 µs |
| relock | 1.496 µs | 1.592 µs | 1.312 µs |
| CPU of the release runs | 122 s | 113 s | 124 s |
| CPU of the bench | 425 s | 357 s | 373 s |

These first errors lie about 174 ps earlier at every phase than the wake bench's at code 4 at ss (commit 5e4b24d), and about 45 ps earlier than its errors at code 2 at ff (commit 12102b0). Both sets wrap between 90 and 180°, so the dividers meet the tank alike and the offset is a fixed delay, whose cause is not yet found. At ss, code 4 and 0°, the bias block in place of the ideal 50 µA sources moves the error by 4 ps, a tank amplitude of 0.12 or 0.3 V in place of 0.175 V by 2 ps, the wake bench's 10 ps step in place of 4 ps by 1 ps, and a tank common mode 0.1 or 0.2 V below VDD not at all (single runs outside sign-off on commit 52ba5bb). The wake bench holds the duty code at 0, so its ref2x periods alternate by the untrimmed difference between the reference path's rising and falling edges, and this bench's release edge and the next are exactly 8 ns apart. That difference has not been compared with the offset.

At tt the bench on commit 3c9e3d9, which read a committed table, took 280 s of CPU and gave a relock of 1.408 µs from the ss and ff rows (+189.8 ps). The machine ran other workers' simulations beside both runs, and the bench's block runs alone took 303 s in the later one.

### Model fault

The pump current fault (`tests/faults/pump_current.patch`, the always-on leg of the pump's input mirror at three times its size) is aimed at the bandwidth row of the model bench, so that a circuit slip moves a row of the model. On a copy of commit 52ba5bb with the patch applied, `signoff sim` of the model bench at tt measured 778 µA of pump current at code 2 (415 µA without the patch) and a bandwidth of 4.40 MHz against its 1.2 to 2.8 MHz, so the row fails. The bench took 372 s of CPU there. In CI the fault reruns the model bench at every corner after the rows.

Cold lock takes its waits from the same RTL: the bias and start waits, the band settle and counting windows, the acquisition windows and minimum, the re-steps, the trim settle and read, and the lock length from the reset value of lock_length. A release-state calibration would add its trials times its trial length, and the model fails on release calibration parameters that it cannot read. The RTL declares none yet, so it counts zero.

`signoff sim` of the model bench on commit f573470 gives these figures. The earlier count is the bench on commit 1408eda at tt and ss, and at ff the same formula applied to the ff run's parameters. Bandwidth, phase margin, jitter and doubler gain did not move. The relock row of the CI table above predates this count.

| Figure | tt | ss | ff |
|---|---|---|---|
| realignment error taken | +922 ps (from ss) | +922 ps | +209 ps |
| relock, earlier count | 1.314 µs | 1.520 µs | 1.161 µs |
| relock from the wake request | 1.936 µs | 2.344 µs | 1.344 µs |
| cold lock, earlier count | 21.744 µs | 19.696 µs | 19.696 µs |
| cold lock with the RTL's waits | 22.096 µs | 20.016 µs | 20.016 µs |

Relock at ss misses its 2 µs limit with the uncalibrated release (see `doc/failures/`). From the same run's parameters it stays under 2 µs for a realignment error up to about ±0.49 ns.

### Jitter

The jitter is an estimate from device noise and simulated sensitivities, since ngspice devices are silent in transient. At tt the pump gives 295 fs of the 317 fs, R1 64 fs, the VCO 64 fs and R3 43 fs (CI run, model). Its phase noise by source is `doc/phase_noise.png`.

### Settling runs

The whole transistor loop at tt runs inside CI. The duty code is preset to the code that the logic's SAR reaches on the reference path alone (code 2 at tt). An aim run of the same deck up to the first feedback edge sets the reference source so that the first comparison comes 1.03 ns late, and the run lasts 1.35 µs after it. In the CI run it started 1030 ps late and ended with 55.0 ps as the largest error over the last 16 comparisons and 7.18 ps of pair-mean drift over the last 8 pairs, at 17.26 mW (4448 s of CPU for the bench). The model's phase-step response follows its pair means within 4.29 % of the start error (rms), with the pump current and vtune load that the same run measures. `doc/lock_transient.png` is drawn from that run, with the pump's vbp and replica drain beside vtune and the phase error. The run does not save the sink amplifier's bias vbn, so the plot leaves it out.

The settle bench runs the same loop at every corner with a behavioural oscillator and dividers in place of the VCO core, coil and dividers. Its oscillator is the parabola through the lock search's three oscillator runs at the loop's 10 ps step (173, 198 and 145 MHz/V with -39, -112 and -53 MHz/V² at tt, ss and ff), loaded by the VCO's measured vtune load (0.45, 0.45 and 0.36 pF), and the loop runs at 10 ps. The tail of its pair means follows the model within 0.05, 0.06 and 0.58 ps over the last 8 pairs, once the mean difference, the static offset, is taken out (tail_error_ps), and the model's own drift there is 7.11, 6.33 and 7.39 ps.

### Wake

The wake bench runs the pll subcircuit and realign from standby to the first fb edge after the release. It reads WAKE_WAIT_CYCLES and PUMP_SETTLE_CYCLES from the logic's source (7 and 5 ref_clk cycles, the control block's override included, and 13 and 7 in the runs below) and drives en, hold and wake as the sequencer's registered outputs do: en rises 1 ns after a ref_clk edge, hold falls 112 ns later and wake 80 ns after that. realign then releases the dividers on the third ref2x edge after wake. The noiseless tank is kicked by 0.1 fC every 4 ns from en to the hold release. Four runs at once shift the kicks by a quarter VCO period, flip their sign, or both, so that the restarted tank meets the release at four phases a quarter cycle apart. The bench fails if the tank envelope is not within 10 % of its final value at the hold release, if vbp is not within 5 mV of its value at the release when wake rises, or if the tank phases leave more than half a cycle uncovered. It picks the release code whose mean first error over the phases lies nearest zero, at 250 ps a code, and runs the four phases again at that code if it differs from the first set's code (1, or `WAKE_START_CODE`). It prints the first errors and writes no table, and no other bench reads them.

| Corner | Code | First fb error at start phases 0, 90, 180 and 270° | Tank phase at the release | VCO start | vbp settled | CPU a run | Run |
|---|---|---|---|---|---|---|---|
| ss | 1 | +875, +938, +750 ps, fourth not run | 264, 174, 84° | 91 ns | 56 ns | about 20 min | commit 61fe2d3, stopped by the 30 min time-out before its fourth phase |
| ss | 4 | +126.3, +189.8, +0.7, +63.1 ps | 268, 178, 88, 358° | 89 to 91 ns | 56 ns | 24.4 to 27.7 min | commit 5e4b24d |

At ss the mean first error over the phases at code 1 is about +844 ps, so the calibrated code is 4 and not the 5 that the single-phase figure of +922 ps suggested. Three codes moved the first edge by 748.0 to 749.5 ps at the same start phases, as the divider_release bench reads. ff at its calibrated code and tt have not been run; the ff figure of the datasheet is the single-phase run at code 1. What remains at the calibrated code is the restarted tank's phase, one VCO cycle of 250 ps, of which four phases show 188 ps, and the distance of the mean from zero.

### Deterministic tones

The loop and settle benches read the deterministic tones of the settled loop over its last 64 comparisons (512 ns), since a noiseless transient shows tones that the reference spur rows do not look at. The fb edge times less the ideal 8 ns grid, and vtune resampled every 0.5 ns, each lose a quartic that follows the settling tail and the pattern that repeats every reference period. The largest peak of the Hann-windowed, zero-padded spectrum away from the harmonics of 62.5 MHz is the tone. A peak edge deviation A gives a modulation index of 2π · 4.0 GHz · A, and a vtune tone of amplitude A at offset f gives Kvco · A / f with the run's own gain. loop_tone and settle_tone hold the larger first sideband to -60 dBc, and the benches print its offset and the rms deterministic jitter A/√2 that it implies. That is a figure of a noiseless run and is not random jitter.

| Run | Edges | vtune | Offset | Deterministic jitter | vbp ripple |
|---|---|---|---|---|---|
| settle at tt, pump before compensation, 40 ps step (`signoff sim`, commit cc69080 with this measurement) | -29.5 dBc | -29.6 dBc | 9.8 MHz | 1891 fs | 31.2 mV |
| loop at tt (CI run) | -64.8 dBc | -77.9 dBc | 4.9 MHz | 32 fs | 0.25 mV |
| settle at tt (CI run) | -72.8 dBc | -99.3 dBc | 10.7 MHz | 13 fs | 0.26 mV |
| settle at ss (CI run) | -70.8 dBc | -103.1 dBc | 8.3 MHz | 16 fs | 0.33 mV |
| settle at ff (CI run) | -70.5 dBc | -98.0 dBc | 4.0 MHz | 17 fs | 0.37 mV |

The first run shows the replica loop's limit cycle on both paths within 0.2 dB. The settle bench at its former 40 ps step read -36.5 dBc at 4.9 MHz on the compensated pump (`signoff sim` at tt, commit e58ce1f), a stair in the settling that the step made, and that tone is gone at 10 ps (see `doc/failures/`).

The tuning curves at the three corners are in `doc/tuning_curves.png`, drawn from the tuning tables of vco_tune in the clean-clone CI run of commit 4c45a22, whose tuning figures the CI run above repeats.

## VCO core layout

The VCO core with its switched bank is the one drawn block. `layout/vco_core.py` draws it with klayout.db from the kit's PCells (nmos, pmos, cmim, rppd, ptap1, ntap1) and wires it itself, and `make layout` writes `build/layout/vco.gds` and the picture `doc/vco_layout.png`. The tank is mirrored about the centre line: the two TopMetal1 buses of outp and outn run up the middle, with the pair at the bottom, the three varactor groups and the four bank bits in rows above it and the fixed cap across the top. Each row has its coupling or bank caps outside the buses and its varactors or switch on the centre line under them, joined to the caps' bottom plates through Metal5 tabs. The bank drivers and their decoupling caps sit to the left, the tail filter cap and the enable gates below them, and the varactor bias ladder with its caps to the right. The coil stays the pi model of `analog/coil.sp` outside the cell, on outp, outn and vdd.

Its own configuration, `signoff/vco_core.toml`, holds the core alone: DRC with the kit's KLayout deck, LVS and capacitance extraction through Magic, one row on the tuning range at tt, ss and ff with the loop's loads, and a layout fault (bank bit 2's gate bar left off its driver, `tests/faults/bank_gate_open.patch`) that LVS must refuse. Magic extracts every gate finger as its own transistor, about 460 of them, which would nearly double the device count of the whole-loop run. `layout/merge_fingers.py` folds fingers that share every net and parameter back into one multi-finger device (42 in all) and keeps every wiring capacitor, and both configurations simulate that netlist (`extracted`), which signoff matches against the schematic and against Magic's capacitance.

In the CI run the core passed the kit's DRC with no violation and LVS with its 87 schematic devices and 12 ports matched. It covers 39 086 µm² (about 270 by 145 µm, most of it MIM), and its extracted wiring adds 787.4 fF, of which 70.3 fF on outp and 73.8 fF on outn, so the two tank halves differ by about 0.1 % of a side's tank capacitance. The tuning range row of its own configuration is met at every corner, 63.7 MHz past the range at ss (vco_core). Eighteen small nets of the extraction join no device and carry only capacitance, 2.2 to 8.6 fF each, and signoff ties each to ground through 1e15 Ω. Each is the poly body of one rppd resistor (the varactor bias, bank off-state and ladder resistors), whose capacitance the extraction gives a node of its own instead of the resistor's ends. By hand that leaves out about 19 fF a side at the top of band 15, about 11 MHz, and `signoff/pending` lists it until a run with the bodies split onto their ends checks it.

The estimated wire loads of the schematic (0.5 Ω in series with the tank and the tap, 20 fF on each tank node and a few fF on the inner nodes) are gone, and the coil now joins outp, outn and vdd directly. Against the bare schematic of the same circuit (`signoff sim signoff/kalsampleclock.toml vco_tune --schematic` at each corner, run separately on commit 5946ca5 with the loop bench's aim already in the tree, which vco_tune does not use), the extracted core of the CI run runs 42.6, 45.6 and 35.8 MHz lower at the top of band 15 at tt, ss and ff (4.328 to 4.285, 4.189 to 4.144 and 4.458 to 4.422 GHz) and 4.4, 6.2 and 0.0 MHz lower at the bottom of band 0. The wiring adds most where the tank capacitance is smallest, so the upper end moves and the lower end hardly does. The upper end at ss keeps 64 MHz above 4.08 GHz, so the bands were not recentred.

The first extraction put the top varactor group's oxide at 1.322 V at ff with vtune at ground. Growing that varactor from 16 to 24 µm met the stress row (1.284 V) and every tuning row in the clean-clone CI run of commit d7037e9, but raised the gain at the top of the window so far that the model's bandwidth at ff read 3.08 MHz and its relock 2.83 µs, both over their limits. The varactor is back at 16 µm and the top ladder tap moved from 0.885 to 0.857 of VDD instead (see `doc/failures/`), which the CI run above carries.

Against the last run on the schematic core (the clean-clone CI run of commit b36396d), the loop figures moved little: bandwidth 2.30, 1.86 and 1.75 MHz became 2.34, 1.68 and 2.46 MHz at tt, ss and ff, phase margin 57.2, 59.3 and 54.9° became 59.4, 60.5 and 59.2°, relock 1.63, 1.56 and 1.72 µs became 1.32, 1.50 and 1.20 µs, and jitter 280, 365 and 181 fs became 274, 340 and 196 fs. The whole transistor loop at tt drew 17.14 mW instead of 16.85 mW. Its pair-mean drift was 9.48 ps on the schematic core and 10.96 ps from a 1274 ps start in the CI run of d7037e9, and is 8.55 ps from the aimed 1030 ps start.

## Logic

`make flow` places and routes `pll_ctrl` with the stock OpenROAD flow scripts on ihp-sg13g2 (sg13g2_stdcell), from the same SystemVerilog that the logic testbench simulates, and the `flow` bench runs the same script inside sign-off. The constraints clock ref_clk at 62.5 MHz, fb at 125 MHz and pclk at its fastest, 200 MHz. They bound every clock crossing by the shorter of its two periods and derate cell and net delays by 5 % early and late. One session repairs and times the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners. `doc/flow.md` gives the clocks, crossings, port delays and flow settings. The sampler flags move on the falling edge of the trimmed reference, which the duty code and the corner place anywhere from the middle of the ref_clk cycle to past its end, so they pass a two-flop synchroniser in the reference domain, and the flow declares their ports asynchronous. In the CI run the design routed with no DRC or antenna violation, and the worst slack was 0.175 ns for setup at the slow corner and 0.082 ns for hold at the fast corner (flow, 725 s of wall time on two threads), and the logic bench passed its 25 cases.

Since then a reference gap before cal_done starts the calibration again once the reference is back, a standby taken in holdover or its relock ends the return, a restart's clear of lost and ref_lost waits for a status snapshot taken after off, a written trim magnitude above 64 is stored as 64, and the wake waits are 7 and 5 ref_clk cycles (`doc/registers.md`). On that logic, `signoff sim` of the logic bench passed all 38 cases with no unknown output after reset (commit 15f8377), and the flow bench routed with no violation and a worst slack of 0.144 ns for setup and 0.108 ns for hold (commit 15f8377, 8 min of wall time).

## Benches and run time

Each bench writes its own decks and runs ngspice with one thread a run, at most two runs at a time, one folder a run. `make test` first builds the layout and signs off the VCO core (`signoff run -j 3`, under a minute), then runs `signoff run -j 4` on the whole design, so at most eight ngspice processes run together, and the loop run, which signoff starts first, keeps a core to itself.

| Bench | What it runs | Wall time a corner, CI run | CPU time a corner, CI run |
|---|---|---|---|
| loop | the duty-code search beside the pump runs and the band search and lock voltage from oscillator runs at the loop's 10 ps step, the reference path alone and an aim run of the loop deck to its first feedback edge, then the whole transistor loop 1.35 µs from 1.03 ns late, the model's step response and the tones; tt only | 73.4 min | 4448 s |
| settle | the duty-code search beside the pump runs and the lock search at the loop's 10 ps step, the vtune load and the filter at the lock point, then the loop with the fitted behavioural oscillator and dividers 1.35 µs from about 1.1 ns at a 10 ps step, the model's step response and the tones | 26.6 to 27.9 min | 1672 to 1743 s |
| spur | lock point and duty code at the row's reference duty, then the trimmed reference path, PFD, pump and filter with a behavioural oscillator of the corner's gain in steady lock | 4.0 to 5.4 min a duty | 267 to 358 s a duty |
| cycles | lock point, a timing run of the loop to the first feedback edge beside a run of the reference path alone, then ten comparison cycles started 300 ps early and 300 ps late | 8.1 to 9.2 min | 891 to 1014 s |
| ref_loss | reference path, PFD, pump, filter and sampler with the hold gate: a timing run to the release, then the reference stopped in lock | 9.2 to 10.0 min | 549 to 594 s |
| ref_return | the ref_loss deck run on to 0.5 µs: the reference returns, realign is added, the release runs of the model bench find the calibrated release code, and a run of the dividers from an ideal tank gives their release latency at it; tt only in CI | not measured | 1424 to 1545 s, CI run of 80f9188, before the release runs (at tt in `signoff sim`, 909 s without them on c0374a4 and 822 s with them on bb99d6e) |
| model | oscillator, pump, noise, impulse-sensitivity, standby-droop, load and filter runs, then the model | 5.3 to 6.2 min | 537 to 590 s |
| vco_tune | 16 bands at vtune 0.30 V, VDD/2 and VDD − 0.30 V, and bands 0 and 15 at vtune 0 and VDD for stress, 6 ns each at a 4 ps step, with the divider, converter, output buffer and bias as loads | 3.6 to 4.0 min | 429 to 478 s |
| pfd_cp | PFD and pump with vc held at 0.35, 0.5 and 0.65 of VDD, secant search of the input offset for zero net charge, step free between edges up to 20 ps; 20 mismatch samples at tt | 1.0 to 1.1 min, and 1.1 to 1.4 min a sample, 8.3 min for the 20 | one ngspice run a corner or sample, 23.7 min for the 20 samples |
| pump_sign | the pll subcircuit in band 8 from vtune VDD/2, twice side by side: a ref2x edge with the dividers held in reset, 11 ns, and the first fb edge with the reference held low, 12.5 ns | 46 to 74 s | 86 to 138 s |
| cp_loop | double-injection loop gain of the pump's replica loop, sink amplifier and dummy buffer at vc of 0.35, 0.5 and 0.65 VDD | 11 s | one ngspice run |
| divider_release | div2_cml, cml2cmos and div16_tspc from an ideal 4.0 GHz tank, released once at each of the 8 release state codes, 19.5 ns at a 4 ps step (`signoff sim`, commit 41c29e4) | 2.8 to 3.5 min | 317 to 393 s |
| realign_phases | realign and the dividers from a tank model: 16 or more retime clock delays over one VCO cycle, then 8 or more tank phases at each release code from 1 to the calibrated one, 23.5 ns each at a 3 ps step, four runs at once (`signoff sim`, tt on 3cae2a7, ff on 70e80a0) | 9.7 to 16.0 min | 1951 to 3168 s |
| cp | operating points of the pump at code 2 at vc 0.3 V, 0.6 V and VDD − 0.3 V, source and sink, from an ideal 50 µA bias | 3 s | one ngspice run |
| logic | cocotb cases and the reset test on Icarus | 2.2 min, no corner | not printed |
| flow | the stock OpenROAD flow of `pll_ctrl` on two threads | 12.1 min, no corner | not printed (14.3 min in a `signoff sim` run of a11e352) |
| vco_tune --range (VCO core) | band 0 at vtune 0.30 V and band 15 at VDD − 0.30 V, as vco_tune | 25 s for the three corners | |

The loop, settle and spur benches preset the duty code that the logic's SAR reaches: the sign from the reading at code 0, then the largest magnitude whose reading keeps that sign. Each reading is a run of refbuf_trim and the doubler, with the pfd held in reset, that reads the rising and falling comparisons of the second reference period, so the run stops 10 ns after the source's falling edge in that period (34.4 to 37.6 ns for 40 to 60 % duty) in place of after three periods (50 ns). The bench brackets the code with a secant on its readings, in four or five runs against the SAR's nine, and runs the SAR itself on the same readings where they fold back. The two agree wherever the difference moves steadily with the code, as every reading of the transistor reference path has (37.9 ps a code at tt and 47.8 ps at ss for a 40 % reference). At ss and ff for 40 and 60 % and at tt for 40 %, the search read the same differences at the same codes as the CI run of 7c5ed5a to 0.1 ps and reached the same codes (39, 158, 57, 180 and 46). The spur bench at ss (`signoff sim` on the tree of 7b49302 before its CPU print) repeated every figure of that run except the trim step, which is fitted to other codes (23.85 against 23.90 ps at 40 %).

The static phase error search leaves a residual of up to 2.4 fC a cycle after its fourth run (vc 0.35 VDD at tt in the CI run of 7c5ed5a), about 6 ps of offset at the pump's 0.4 fC/ps, because at a free step the charge does not move smoothly with the offset. A search of three runs a level (a Newton step on 0.5 fC/ps and one secant step, `signoff sim` at the three corners) moved the figures by up to 4.5 ps at ff and left residuals up to 5.8 fC, so the four runs stay.

The ref_return bench (`benches/ref_loss.py --return`) runs the ref_loss deck on past its 220 ns. The reference comes back at 226 ns in its old phase, 14 periods after it stopped, and the logic's return steps are sources on the ref_clk edges that the RTL gives, 0.5 ns after each edge: the alarm and the fb domain's return flag (4 toggle changes) each cross a two-flop synchroniser, hold and wake fall one edge after the sequencer leaves holdover, and wake rises PUMP_SETTLE_CYCLES (7) edges later. The bench reads these counts from `rtl/` and fails without them. realign runs on transistors from a copy of ref2x and drives the PFD reset. The oscillator keeps running in holdover, so fb stays an ideal source. It stops as realign resets the divider and restarts a divider latency after realign's release, so the dividers are a delay in this bench. The logic releases the dividers at the release code that it calibrated at cold lock, and the bench finds that code at its corner with the release runs and the search of the model bench (`calibrated_release` in `benches/divider_release.py`, described under Relock and cold lock in the model). The latency then comes from a short run of div2_cml, cml2cmos and div16_tspc from an ideal 4 GHz tank at that code and one tank phase. The bench prints the code as `release_code` and the CPU of the release runs as `release_cpu_s`. They go two at a time and cost 126 s of CPU at tt, where the search tries codes 3 and 2 and keeps 3. Every addition acts through a controlled source that is zero until 220 ns, and at tt the run printed the five loss figures of ref_loss (`signoff sim` on fd5edde) to the last digit. The return part adds about 16 CPU minutes a corner to the 8 of ref_loss (CI run of 80f9188), more than CI has room for, so it is a bench of its own, which CI runs through its two own rows, and taking those rows out skips it. The figures below are from `signoff sim` on bb99d6e at tt, at the calibrated code. The runs at code 1 are kept beside them, from `signoff sim` on fd5edde at tt and on 606fa64 at ff, whose deck is the same. The bench as it was before the release runs (c0374a4) repeated every tt figure at code 1 to the printed digit in `signoff sim` on the same machine as bb99d6e, with 909 s of CPU against 822 s, so the machine's load moves a run's CPU by more than the 126 s that the release runs add. fd5edde counted PFD pulses over the whole record, the lock before the loss included, so its tt count was read again from the same record from the hold release on, as 606fa64 counts.

| Figure | tt, calibrated code | tt, code 1 | ff, code 1 |
|---|---|---|---|
| release code | 3 | 1 | 1 |
| divider release to first fb edge, ideal 4 GHz tank | 7.839 ns | 8.339 ns | 8.229 ns |
| hold release after the first returned ref2x edge | 124.1 ns | 124.1 ns | 125.1 ns |
| vbp within 5 mV after the hold release | 32 ns | 32 ns | 24 ns |
| time left to the realign release (row ref_return_pump_settled, ≥ 0) | 100.0 ns | 100.0 ns | 106.9 ns |
| realign release after its ref2x edge, the third rising edge after wake | 69.4 ps | 69.4 ps | 51.8 ps |
| first three comparisons after the release, fb against ref2x | +2.1, −86.2, +2.1 ps | +502, +414, +502 ps | +346, +286, +346 ps |
| C1 move from the missed edge to the release | −1.380 mV | −1.380 mV | −2.150 mV |
| vtune move from the missed edge to the release | −8.342 mV | −8.342 mV | −10.246 mV |
| PFD pulses into the running pump before the release (row ref_return_pfd_pulses, 0) | 0 | 0 | 0 |
| loss figures: hold after the missed edge, C1 move at 220 ns | 4.590 ns, −1.420 mV | 4.590 ns, −1.420 mV | 4.416 ns, −2.309 mV |
| CPU of the bench | 822 s | 1465 s, 909 s on c0374a4 | 1531 s |

With PUMP_SETTLE_CYCLES cut from 7 to 5, `signoff sim` of ref_return gave the figures below, at tt on commit 15f8377 and at ss and ff on commit 6a9660d. The ss run is the first at that corner with the logic's own cycles. The loss figures at each corner repeat those of ref_loss in the CI run.

| Figure, pump wait of 5 cycles | tt | ss | ff |
|---|---|---|---|
| hold release after the first returned ref2x edge | 124.1 ns | 122.8 ns | 125.1 ns |
| vbp within 5 mV after the hold release | 32 ns | 40 ns | 24 ns |
| time left to the realign release (row ref_return_pump_settled, ≥ 0) | 68.0 ns | 61.2 ns | 74.9 ns |
| first three comparisons after the release | +502, +414, +502 ps | +761, +615, +761 ps | +346, +286, +346 ps |
| PFD pulses into the running pump before the release (row ref_return_pfd_pulses, 0) | 0 | 0 | 0 |
| CPU of the bench | 549 s | 475 s | 625 s |

The run at ss, on a35f47d, took in each ref_clk edge of the timing run twice, because the measured spacing exceeded the period by rounding (fixed in 606fa64). It released hold 4 returned cycles early and waited 4 pump cycles in place of 7, so its return figures do not stand for the logic and it has not been run again. With that shorter wait vbp still settled 40.0 ns after the hold release, 45.2 ns before the realign release, no PFD pulse reached the pump, and the first three comparisons came 762, 615, 762 ps late. Its loss figures, 4.856 ns to hold and -0.860 mV on C1, agree with the CI run's ref_loss at ss (4.86 ns and 0.86 mV), and it took 1201 s of CPU.

The first comparisons after the return are late by realign's release delay and the divider's latency less 8 ns, as after a wake (`signoff/pending`, realign). At the calibrated code 3 the latency at tt is two VCO cycles (500 ps) shorter than at code 1, and the first and third comparisons move from +502 to +2.1 ps. The second one is 88 ps earlier than the others at both codes, as the ref2x periods alternate with the duty code at 0 in this deck. The latency is taken at one tank phase, so these comparisons do not show the spread over the tank phase at the release, which the model bench reads as −182.4 to +5.1 ps at code 3 at tt, nor the narrow window of div2_release_runt. ss and ff have been run at code 1 only. The PFD is reset through realign 49 to 74 ps after hold falls, and no comparison falls in that gap in these runs, because hold and wake move on a ref_clk edge about 4 ns after a ref2x edge. The bench does not feed dn_late back after the release, where the logic re-arms it after two fb edges.

The wall times are from the file times of each run's folder in the CI run, and the CPU times are the benches' own cpu_s figures, the user and system time of their finished ngspice runs. A deck bench (pfd_cp, cp, cp_loop) is one ngspice run, whose CPU time is close to its wall time.

The CI run took 87 minutes (1:27:14) of wall time and 382 minutes (22 943 s) of CPU (user plus system time of `.ci/run`) on 8 cores. The VCO core's sign-off took under a minute, the main spec check 82.7 min (4960 s), bounded by the loop run, and the three faults 187 s. The faults rerun short benches: the pump polarity fault reruns pump_sign at each corner, the pump current fault reruns cp at each corner and the trim sign fault the logic bench. The pump current fault has since moved to the model bench, which took 357 to 425 s of CPU a corner in `signoff sim` on commit 52ba5bb, and the fault stage has not been timed in CI since. The benches' own CPU adds up to about 365 min, of which the loop and the three settle runs take 160 min and the cycles, ref_loss and flow runs another 90 min. With `signoff run -j 4` and benches that mostly run one ngspice process at a time, the load stayed between 4 and 7 on the eight cores.

CI still needs more than the 300 CPU minutes that would let it land on a machine with fewer cores, and these steps were taken towards it:

| Step | CI run | CPU | Faults |
|---|---|---|---|
| before | 4c45a22 | 463 min | 25.5 min, rerunning cycles and the model bench |
| faults aimed at short benches (pump_sign, cp at its own row, the logic bench) | 7c5ed5a | 441 min, with the settle bench doubled by its 10 ps step | 171 s |
| duty code by a secant bracket on shorter runs, in four or five runs against nine | 9a84f6c | 382 min, with the pump's sink amplifier and the holdover logic added | 187 s |
| three static phase error runs a level against four | not kept | would save about 6 min, but moved the figures by up to 4.5 ps | |

The rest is held by runs whose length and step their rows need: the whole transistor loop at tt (4448 s for the bench), the settle loop at its 10 ps step (1451 to 1547 s a corner), the ten comparison cycles early and late on transistors (766 to 883 s a corner) and the reference-loss run of 220 ns (432 to 483 s a corner), times from the file times of those runs in the CI run. Those and the flow alone come to about 230 CPU min.

The loop, cycles and spur benches run the loop at a 10 ps largest step (about 25 points a VCO cycle). At that step the trapezoidal rule lowers the simulated VCO frequency by about 0.5 %, so they find their band and lock voltage with oscillator runs at the same step. The tuning figures come from vco_tune at 4 ps.

## Commands

The tests run the unit tests of the measurement code and the model, then the whole sign-off, then print the open items:

    make test

The whole transistor loop at typical, run until settled, and its lock transient in `doc/lock_transient.png`:

    make loop

The VCO core's GDS, its extracted and folded netlist and `doc/vco_layout.png` (`make test` and `make bench` make them first):

    make layout

One bench at one corner, while designing: `make bench BENCH=vco_tune CORNER=ss`. `make plots` redraws the tuning curves at the three corners. `make logic` synthesises `pll_ctrl` with Yosys, checks that it has no latches, and runs its testbench. `make flow` places and routes it with the OpenROAD flow into `build/flow/`.

## Tools

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog and Yosys (with `read_slang`), OpenROAD with the stock flow scripts under `$FLOW_HOME`, Python 3 with NumPy, SciPy, matplotlib, pytest and cocotb (installed into `build/venv` by the Makefile), a Python with KLayout's `klayout` module named by `$PYTHON_EXE` for the layout, and the sign-off command `signoff`, which runs the kit's KLayout DRC deck and Magic and netgen for extraction and LVS. Sign-off holds every figure to the specification's limits at the typical, slow and fast corners. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which CI prints.
