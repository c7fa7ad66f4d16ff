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

The blocks, their ports and their connections are listed in `doc/blocks.md`, the logic's ports, registers and sequence in `doc/registers.md`, and every figure with its corner, source and run in `doc/datasheet.md`. Each analog block is one hand-written SPICE subcircuit in `analog/` with its own testbench in `benches/`. `analog/pll.sp` holds two levels: `pll`, the loop that the loop benches simulate, and `kalsampleclock`, the analog top level with the sampler, the window comparators and realign. The logic is in `rtl/`, its testbench in `tb/`, and the phase-domain model in `model/`. `doc/design_review.rst` lists the faults found in the plan and the design, each with the test or run that covers it, and `doc/failures/` keeps each design failure with its cause and fix.

## Results

"CI run" is the clean-clone run of `.ci/run` on commit 608a733 with an empty HOME and a copy of the shared documents beside the clone, on an 8-core machine (`make test`: the unit tests, the VCO core's own sign-off, then `signoff run -j 8 -v signoff/kalsampleclock.toml`), and the bench named in each row made the figure. The VCO core's sign-off ended SIGNOFF PASS. The main sign-off's spec stage met 48 of its 52 items in 3336 s. The four that miss (release_margin, realign_error, vco_drift and vco_drift_stress, in bold) stand in `signoff/pending`, so it ends SIGNOFF OPEN and is not signed off. All four faults were caught, and `.ci/run` exited 0.

| Row | Limit | tt | ss | ff | Source, bench |
|---|---|---|---|---|---|
| lock_typical_start | ≥ 1000 ps | 1029.9 |  |  | transistors, loop |
| lock_typical_final | ≤ 100 ps | 58.1 |  |  | transistors, loop |
| lock_typical_held | ≤ 10 ps | 9.01 |  |  | transistors, loop |
| agreement_typical | ≤ 20 % | 7.66 |  |  | model against transistors, loop |
| power | ≤ 36 mW | 20.55 |  |  | transistors, loop |
| static_phase_error | ≤ 50 ps | 13.2 | 16.0 | 17.2 | schematic, pfd_cp |
| static_phase_error_mismatch | ≤ 50 ps, 20 samples | 28.0 |  |  | schematic, pfd_cp, worst sample at tt |
| tune_low | ≤ 3.92 GHz | 3.688 | 3.542 | 3.840 | extracted VCO core, vco_tune |
| tune_high | ≥ 4.08 GHz | 4.273 | 4.131 | 4.410 | extracted VCO core, vco_tune |
| band_overlap | ≥ 30 % | 56.5 | 49.4 | 61.9 | extracted VCO core, vco_tune |
| vco_stress | ≤ 1.3 V | 1.222 | 1.156 | 1.286 | extracted VCO core, vco_tune |
| jitter | ≤ 1500 fs (stretch 1200) | 314 |  |  | model, estimate from device noise |
| doubler_gain (stretch) | ≥ 2 dB | 2.56 |  |  | model |
| spur_125m, 40 / 60 % duty | ≤ -45 dBc | −81.0 / −84.9 | −81.7 / −89.6 | −83.6 / −89.2 | schematic with the corner's VCO gain, spur |
| spur_62m5, 40 / 60 % duty | ≤ -40 dBc | −73.0 / −74.8 | −64.9 / −68.9 | −82.5 / −69.2 | schematic with the corner's VCO gain, spur |
| bandwidth | 1.2 to 2.8 MHz | 2.29 | 2.50 | 2.14 | model with the corner's filter |
| phase_margin | ≥ 50° | 59.5 | 56.8 | 59.8 | model with the corner's filter |
| cold_lock | ≤ 40 µs | 27.14 | 27.14 | 27.14 | model |
| relock (stretch 0.5 µs, missed) | ≤ 2 µs | 1.128 | 1.976 | 1.216 | model from realign_phases' latest and earliest first errors and its own block runs |
| lock_start | ≥ 1000 ps | 1099.4 | 1099.2 | 1099.6 | fitted behavioural oscillator and dividers, settle |
| lock_final | ≤ 100 ps | 48.8 | 75.4 | 44.3 | as above, settle |
| lock_held | ≤ 10 ps | 7.31 | 7.09 | 5.66 | as above, settle |
| agreement | ≤ 20 % | 2.76 | 3.66 | 2.07 | model against the settle run |
| cycles_count | 31.99 to 32.01 | 32.000 | 32.000 | 32.000 | transistors, cycles |
| cycles_sign | 1 | 1 | 1 | 1 | transistors, cycles |
| logic_cases, logic_failures, logic_reset_unknown | ≥ 6, 0, 0 | 42, 0, 0 |  |  | RTL, logic |
| flow_violations, flow_setup_slack, flow_hold_slack | 0, ≥ 0 ns, ≥ 0 ns | 0, 0.2291, 0.0985 |  |  | pll_ctrl routed, flow |
| release_margin (own) | ≥ 90° | **83.0** | 120.9 | **40.8** | schematic realign and dividers, tank-like source, realign_phases |
| realign_error (own) | ≤ 300 ps | 133.0 | **635.7** | 201.3 | as above, with the pll's drive delay carried |
| ref_return_pfd_pulses (own) | 0 | 0 |  |  | schematic, dividers as a delay at the calibrated code, ref_return |
| ref_return_pump_settled (own) | ≥ 0 ns | 68 |  |  | as above |
| band_lock_step (own) | ≤ 0.32 V | 0.287 | 0.305 | 0.252 | extracted VCO core, vco_tune |
| trim_sign (own), 40 / 60 % duty | 1 | 1 / 1 | 1 / 1 | 1 / 1 | schematic, spur |
| replica_margin (own) | ≥ 60° | 86.8 | 85.2 | 85.8 | schematic, cp_loop |
| dummy_margin (own) | ≥ 60° | 71.6 | 73.8 | 69.6 | schematic, cp_loop |
| sink_margin (own) | ≥ 60° | 116.2 | 110.0 | 124.7 | schematic, cp_loop |
| ref_loss_hold (own) | ≤ 8 ns | 4.59 | 4.84 | 4.41 | schematic, ref_loss |
| ref_loss_droop (own) | ≤ 3 mV | 1.42 | 0.86 | 2.31 | schematic, ref_loss |
| release_step (own) | ≤ 20 ps | 4.6 | 6.5 | 3.7 | schematic dividers, ideal tank, divider_release |
| pump_sign (own) | 1 | 1 | 1 | 1 | transistors, pump_sign |
| pump_current_up (own) | 380 to 420 µA | 400.8 | 396.2 | 405.8 | schematic, ideal 50 µA bias, cp |
| pump_current_down (own) | 380 to 420 µA | 400.5 | 396.1 | 405.1 | as above |
| pump_match (own) | ≤ 5 % | 0.42 | 0.22 | 0.87 | as above |
| loop_tone (own) | ≤ -60 dBc | −65.27 |  |  | transistors, loop |
| loop_vbp_ripple (own) | ≤ 1 mV | 0.20 |  |  | transistors, loop |
| settle_tone (own) | ≤ -60 dBc | −72.5 | −70.8 | −73.5 | fitted behavioural oscillator and dividers, settle |
| vbp_ripple (own) | ≤ 1 mV | 0.19 | 0.29 | 0.51 | as above, settle |
| vco_drift (own) | ≥ 0 mV | **−70.0** | **−364.2** | 70.7 | extracted VCO core, coil winding at its temperature coefficient, vco_drift |
| vco_drift_stress (own) | ≤ 1.3 V | 1.2696 | 1.2183 | **1.3277** | as above |

"Transistors" is every block as transistors with the extracted VCO core, the one drawn block. "Schematic" is the hand-written netlists of the other blocks with junction areas and estimated wire loads. The model takes its parameters from runs of the same blocks at the same corner. The corners are tt (1.2 V, 27 C), ss (1.14 V, 105 C, worst-case passives) and ff (1.26 V, −40 C, best-case passives). The jitter, doubler, power and typical-lock rows are judged at tt by the specification, and the ref_return rows at tt by the project, because CI has no room for the return run at every corner.

## Design notes

### Charge pump

The pump holds three amplifier loops. The replica loop sets the source bias vbp so that the replica drain follows vc, the sink amplifier sets the sink bias vbn so that the sink reference's drain follows vc, and the dummy buffer holds the steering node at vc. Each is compensated by a Miller capacitor with a zero resistor in series (1.9 pF and 3.3 kΩ in the replica and sink loops, 1 pF and 2 kΩ in the buffer). The input mirror's legs and its 50 µA reference sit under cascodes, so every copy works at its reference's drain voltage. The cp_loop bench finds each loop's gain by double injection from two `.ac` runs at vc of 0.35, 0.5 and 0.65 VDD. In the settled loop vbp moves by about 20 mV during each comparison and returns before the next (`doc/lock_transient.png`), and the ripple rows read it 1 ns before each rising ref2x edge. The pump_sign bench runs the pll subcircuit from vtune VDD/2 with one ref2x edge and with one fb edge, and vc and vtune must move the right way by more than 10 mV within 3 ns.

### Loop filter in the model

R1 of the filter is a 3.67 kΩ rppd in series with the hold switch, whose share moves with vcap and corner. The model bench therefore measures the filter at each corner in one small-signal run of the lpf cell at the lock voltage, and the model takes the measured R1, C1, C2, R3 and C3 wherever it uses the filter: bandwidth, phase margin, cold lock, relock, jitter and the step comparison.

### Wake, realignment and relock

On a wake the sequencer raises en, waits WAKE_WAIT_CYCLES (7 ref_clk cycles, 112 ns) for the VCO to start, releases hold, waits PUMP_SETTLE_CYCLES (5 cycles, 80 ns) for the pump's bias loops, and raises wake. realign passes wake through two flops on falling ref2x edges and releases the PFD and the dividers on the next rising edge. div2_cml takes its release through div2_retime, a master-slave pair of CML latches clocked by the tank, so that div2_core starts at a fixed tank phase (`doc/blocks.md`). The release state code moves the first fb edge by one VCO cycle a step, and the logic calibrates it at the first fine lock from the sign of trial releases (`doc/registers.md`).

Relock is counted from the wake request. The standby synchroniser, the two waits, the registered wake output and realign's three ref2x periods bring the first comparison 0.288 µs after the request, and the model reads every count from `rtl/`.

The realign_phases bench runs realign and the dividers from a tank-like source. A bench-only delay on div2_retime's clock, swept over one VCO cycle, finds div2_core's runt window, where a narrowed first pulse is swallowed and the first fb edge comes 500 to 750 ps late (release_margin). The tank phase at the release is then stepped over the cycle at the code that the model's copy of the logic's search picks (realign_error), with the sampler window W for the search's tie rule measured at the corner by the sampler bench's own window search. The window moves round the cycle against the release over corners, and at ss a late capture in div2_retime's master reaches it (`doc/failures/`). The same bench measures, with the model bench's block decks at its own corner, the lock point and the lowest gain inside the vtune window, the pump current, the vtune load, the filter at the lock voltage and the standby droops, and settles relock from the latest and from the earliest first error of its sweep at the calibrated code. The relock rows read the larger. The sweep's ideal ref2x edge and light fb load leave out a delay of the pll, so a pair of runs at 0 and 180° of tank phase compares the sweep's deck with one whose ref2x comes from the doubler on a trimmed reference and whose ref2x and fb carry the PFD, the sampler's inputs and wire. The difference in release delay plus that in the time from the retimed release to the first fb edge is added to every error of the sweep before the code search, so realign_error and relock carry it. In the CI run the carried delay was 16.5, 26.1 and 9.5 ps at tt, ss and ff, the calibrated codes 4, 5 and 3, and relock read 1.128 µs from the latest error (133.0 ps), 1.976 µs from the latest (635.7 ps) and 1.216 µs from the earliest (−201.3 ps). The refinement of the two sweeps is capped at four halvings of the delay step and three of the 45° phase step, so a runt costs a bounded number of runs. No committed result enters a row.

The wake bench runs the whole pll subcircuit and realign from standby at the RTL's waits, with the trimmed duty code preset, restarts the tank at four phases, and fails where a wait is outlasted. It runs outside CI. At the cut waits (`signoff sim` on 7bca034) the VCO started 89 ns after en at ss and 37 ns at ff, against 112 ns, and the pump recovered 60 and 28 ns after the hold release, against 80 ns. Those runs used duty code 0, and their first fb edges lay about 160 ps (ss) and 75 ps (ff) later than the block runs at the same codes. Single runs at one start phase trace 147.0 and 59.8 ps of that to the untrimmed alternation of ref2x, and leave +25.3 ps at ss and +6.9 ps at ff of product delay from the doubler's ref2x edge and the PFD's load on fb, which the realign_phases bench now measures and carries (`doc/failures/wake-first-edge-offset.md`).

### VCO over temperature

The logic picks the band once, at cold lock, so the band must keep 4.0 GHz inside the control range (0.30 V to VDD − 0.30 V) wherever the temperature goes afterwards. The vco_drift bench runs the extracted VCO with its loads at the corner's process, supply and passives at −40 and at 105 C, with the coil's winding resistance on the temperature coefficient of the kit's aluminium (3.53e-3 per kelvin), finds the band as the logic's search does at −40 C, and moves a lock at either end of the vtune window from one temperature to the other. In the CI run the band falls by 23.1, 38.2 and 6.1 MHz from −40 to 105 C at tt, ss and ff, and the moved locks leave the control range by 70.0 mV at tt and by 364.2 mV at ss (at ss the band tops out 22.9 MHz short hot), so the row misses at both. With the coil's coefficient the tank's swing grows by about a fifth at −40 C, and the thin-oxide stress at ff reads 1.3277 V against 1.3 V. The coil model of the other benches keeps its 27 C resistance (`signoff/pending`, coil_tc). The logic's window check after a lock-wait time-out re-steps the band without the host, but only once lock has been lost.

### Cold lock

Cold lock reads every wait from the RTL: the bias and start waits, the band settle and counting windows, the acquisition windows and minimum, the re-steps, the trim settle and read, the lock length, and the release calibration at its longest (every code that the search may visit, three trials each), and it ends with the relock of the last trial.

### Jitter

The jitter is an estimate from device noise and simulated sensitivities, since ngspice devices are silent in transient. The impulse sensitivity of the tank comes from small charge kicks in one transient, and `.noise` at the cycle's bias points gives the sources. At tt the model gives 314 fs from 10 kHz to 20 MHz (CI run), most of it from the pump. The phase noise by source is `doc/phase_noise.png`.

### Settling runs

The whole transistor loop at tt runs inside CI, with the duty code preset to the code that the logic's SAR reaches on the reference path alone. An aim run of the same deck up to the first feedback edge sets the reference so that the first comparison comes about 1.03 ns late, and the run lasts 1.35 µs after it. The model's phase-step response is compared with its rising and falling pair means, with the pump current and vtune load that the same run measures. `doc/lock_transient.png` is drawn from that run, with vbp and the replica drain beside vtune and the phase error.

The settle bench runs the same loop at every corner with a behavioural oscillator and dividers in place of the VCO core, coil and dividers. Its oscillator is the parabola through three oscillator runs at the loop's 10 ps step, loaded by the VCO's measured vtune load.

### Deterministic tones

A noiseless transient shows tones that the reference spur rows do not look at. The loop and settle benches take the fb edge times less the ideal 8 ns grid, and the mean of vtune over each 0.5 ns (two VCO cycles, so that the tank's ripple on vtune does not fold down), over the last 64 comparisons. Each loses a quartic that follows the settling tail and the pattern that repeats every reference period, and the largest peak of the Hann-windowed spectrum away from the harmonics of 62.5 MHz is the tone. A peak edge deviation A gives a modulation index of 2π · 4.0 GHz · A, and a vtune tone of amplitude A at offset f gives Kvco · A / f. The tone rows hold the larger first sideband to -60 dBc. The benches print the rms deterministic jitter A/√2 that it implies, which is a figure of a noiseless run and not random jitter.

### Reference loss and return

After lock a flop on the falling fb edge samples dn (dn_late) and raises hold through a gate after the sequencer's hold flop, so the pump stops within one fb cycle of a missed reference edge. The ref_loss bench runs the reference path, PFD, pump, filter and sampler on transistors and stops the reference in lock. The ref_return bench runs the same deck on until the reference returns: the logic's return steps come at the RTL's cycles, realign on transistors releases the PFD, and the dividers are a delay measured at the calibrated release code. In the CI run at tt the return found code 4, and no PFD pulse reached the pump before the release, with 68.0 ns to spare after vbp settled.

### VCO core layout

`layout/vco_core.py` draws the VCO core and its switched bank with klayout.db from the kit's PCells and wires it itself, and `make layout` writes `build/layout/vco.gds` and `doc/vco_layout.png`. The tank is mirrored about the centre line, with the two TopMetal1 buses of outp and outn up the middle, the pair at the bottom, the three varactor groups and the four bank bits in rows above it and the fixed cap across the top. The coil stays the pi model of `analog/coil.sp` outside the cell. `signoff/vco_core.toml` holds the core alone: DRC with the kit's KLayout deck, LVS and capacitance extraction through Magic, the tuning range at three corners, and a layout fault (bank bit 2's gate bar left off its driver) that LVS must refuse. `layout/merge_fingers.py` folds the extracted fingers back into multi-finger devices, and both configurations simulate that netlist. In the CI run the core passed DRC and LVS. Eighteen small nets of the extraction are rppd bodies that carry only capacitance, and a run with each body split onto its resistor's ends lowered the top of band 15 at ss by 10.7 MHz (`signoff/pending`, vco_float_nets).

### Logic

`pll_ctrl` is synthesised with Yosys and checked for latches, and `make flow` places and routes it with the stock OpenROAD flow scripts on ihp-sg13g2 from the same SystemVerilog that the logic testbench simulates. The constraints clock ref_clk at 62.5 MHz, fb at 125 MHz and pclk at 200 MHz, bound every clock crossing by the shorter of its two periods, and derate cell and net delays by 5 %. One session repairs and times the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) corners (`doc/flow.md`). The logic bench runs the cocotb cases in `tb/` around a behavioural plant on Icarus.

## Benches and run time

Each bench writes its own decks and runs ngspice with one thread a run and one folder a run. `make test` builds the layout, signs off the VCO core, then runs `signoff run` on the whole design with a job count of the machine's cores. Every bench takes its ngspice runs from one pool of slots, held as file locks in `build/ngspice_slots`, one core each less one, so the runs at once over all jobs never exceed the cores. signoff starts the loop bench first, and its whole transistor run keeps the last core outside the pool while the other benches share the rest. After the rows, the fault stage applies each planted bug to a copy and reruns its row at every corner, one corner after another.

| Bench | What it runs | CPU a corner in the CI run |
|---|---|---|
| loop | whole transistor loop at tt, 1.35 µs from 1.03 ns late, with its block runs, step comparison and tones | 3867 s, tt only |
| realign_phases | delay sweep and tank-phase sweep of realign and the dividers, four runs at once, the drive offset pair, the sampler window and the block runs for relock | 4316, 7361 and 3941 s (wall 3523, 4352 and 2206 s) |
| ref_return | ref_loss deck run on through the return, with the release code search, tt only | 1314 s, tt only |
| settle | loop with the fitted behavioural oscillator and dividers | 1319 to 1414 s |
| cycles | ten comparison cycles early and late on transistors | 735 to 821 s |
| model | block runs, then the model | 424 to 540 s |
| vco_tune, ref_loss, spur, divider_release, pump_sign | extracted VCO bands, reference loss, steady lock per duty, release codes, one-edge pump sign | 480 to 532, 385 to 417, 249 to 295, 259 to 308 and 80 to 130 s |
| vco_drift | the band found cold at -40 and 105 C, and the rails of bands 0 and 15 | 243 to 261 s |
| pfd_cp, cp, cp_loop, logic, flow | deck benches of the PFD and pump, RTL cases, OpenROAD flow | |

The CI run took 62.3 min of wall time and 425 CPU minutes (user plus system time of `.ci/run`, 682 % of a core), the spec stage 3336 s at a job count of 8 and the fault stage 352 s. The pump_current_model fault was caught by the bandwidth row (4.17 to 4.29 MHz). The 1-minute load average, sampled every minute over the run, averaged 8.6 on the 8 cores; the machine also ran a scratch sweep of 128 short refbuf_trim runs at lowered priority (at nice 19 over 30 minutes of it, and at nice 5 over its last 6 minutes). The trim bank's change moved the rows that the trimmed reference feeds: the spur rows, the loop bench's final error, drift and agreement, its tone and vbp ripple, the settle bench's rows, ref_loss_hold at ss and ff, and ref_return's first comparison. Every other figure equals that of the CI run of b55866c. The loop bench took 2639 s of CPU against 2343 s in the CI run of 4115903, 1.13 times as much, so on a machine 1.8 times slower than that of 4115903 the run would take about 100 min, at the 100 min aim and inside the 120 min bound. The CI run of b55866c took 99.1 min on a machine whose loop bench took 1.66 times that of 4115903. realign_phases takes 157 of the 425 CPU minutes, and at ss its sweep of four release codes, 2855 s of wall time, is the longest path (`signoff/pending`, ci_time).

## Open items

`signoff/pending` lists every figure that is not met and every part that is not built, and CI prints it. It holds release_margin, missed at tt and ff, and realign_error, missed at ss, each with three recorded attempts at the release, and vco_drift, missed at tt and ss, and vco_drift_stress, missed at ff, each with three recorded attempts at the VCO's temperature behaviour (failure note "The band found cold does not hold the lock over temperature", Attempts). It also holds the PFD reset pulse, which runs past its 150 to 250 ps design target at ss and tt, the realign and div2_release_runt items behind the two release rows, the coil model's missing temperature coefficient, the floating rppd bodies of the extracted VCO core, which signoff ties to ground, the crossings, where the block benches and realign_phases ran at all four, realign_phases missing release_margin at each and realign_error at slow and cold, at fast and hot with low supply and with ss devices and bcs passives (`doc/crossings.md`), and the CI time.

## Commands

The tests run the unit tests of the measurement code and the model, then the whole sign-off, then print the open items:

    make test

The whole transistor loop at typical, run until settled, and its lock transient in `doc/lock_transient.png`:

    make loop

The VCO core's GDS, its extracted and folded netlist and `doc/vco_layout.png` (`make test` and `make bench` make them first):

    make layout

One bench at one corner, while designing: `make bench BENCH=vco_tune CORNER=ss`. `make plots` redraws the tuning curves at the three corners. `make logic` synthesises `pll_ctrl` with Yosys, checks that it has no latches, and runs its testbench. `make flow` places and routes it with the OpenROAD flow into `build/flow/`. `make -k -j 4 crossings` runs each block's shortest bench at the four crossing corners of `benches/crossings.toml` (slow and cold, fast and hot at low supply, and passives against transistors), and realign_phases at the first two, outside CI (`doc/crossings.md`).

## Tools

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog and Yosys (with `read_slang`), OpenROAD with the stock flow scripts under `$FLOW_HOME`, Python 3 with NumPy, SciPy, matplotlib, pytest and cocotb (installed into `build/venv` by the Makefile), a Python with KLayout's `klayout` module named by `$PYTHON_EXE` for the layout, and the sign-off command `signoff`, which runs the kit's KLayout DRC deck and Magic and netgen for extraction and LVS. Sign-off holds every figure to the specification's limits at the typical, slow and fast corners. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which CI prints.
