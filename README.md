# kalsampleclock

kalsampleclock is a 4.0 GHz integer-N charge-pump PLL for the sampling clock of a high-speed ADC, on IHP SG13G2 at 1.2 V. A 62.5 MHz reference is trimmed for duty cycle and doubled to a 125 MHz comparison rate by a delay-and-XOR doubler, so the loop divides by N = 32 (a CML divide-by-2 and a TSPC divide-by-16). Halving N lowers the N-scaled in-band noise by 6 dB, and the doubled rate costs about 3 dB of pump noise. A tri-state PFD of custom TSPC flops drives a current-steering pump and a passive third-order filter, which tune an NMOS cross-coupled LC VCO with a 4-bit cap bank, and the output leaves through a CML buffer. The control logic `pll_ctrl` runs the band search, the duty trim and the release calibration, detects lock, keeps the VCO in holdover while the reference is lost, relocks when it returns, and holds the registers. In standby the pump is held, the filter capacitor is isolated and the VCO and dividers power down, so the codes and the tuning voltage survive for a fast relock.

```
ref_in 62.5M ─► refbuf_trim ─► doubler ─► ref2x 125M ─► pfd ─► cp ─► lpf ─► vtune ─► vco 4.0G ─► cmlbuf ─► clk_out
                   ▲ duty[7:0]                │          ▲ fb                         │ band[3:0]     │
                   │                          ├─► sampler (early_r, early_f, inwin, dn_late)  vtune_window (lo, hi)
                   │                          └─► realign ─► rstb_div, rstb_pfd             │
   pll_ctrl (SystemVerilog) ◄── fb ◄── div16_tspc ◄── cml2cmos ◄── div2_cml ◄──────────────┘
   bias: currents proportional to VDD/R for cp, vco and the CML stages; vpreset and the window thresholds
```

The blocks and their ports are in [Blocks](doc/blocks.md), the logic in [pll_ctrl and its registers](doc/registers.md), every figure with its corner, source and run in the [datasheet](doc/datasheet.md), and the design and verification notes in the [design manual](doc/manual.md). The [design review](doc/design_review.rst) lists each fault found with the run that covers it, and `doc/failures/` keeps each design failure with its cause and fix.

## Results

The figures are those of the clean-clone CI run of 4f97a77 (`.ci/run` with an empty HOME on 8 cores), repeated by that of d22a8ce. The VCO core's sign-off ended SIGNOFF PASS. The main sign-off met 47 of its 52 spec items and caught all four faults. The five misses are relock at ss, release_margin at tt and ff, realign_error at ss, vco_drift at tt and ss and vco_drift_stress at ff (in bold), and each stands in `signoff/pending`, so the sign-off ended SIGNOFF OPEN and the design is not signed off. `.ci/run` exited 0. The corners are tt (1.2 V, 27 C), ss (1.14 V, 105 C, slow devices, worst-case passives) and ff (1.26 V, −40 C, fast devices, best-case passives). Rows marked (own) are the project's, and the others are the specification's.

| Source | Meaning |
|---|---|
| extracted | the drawn VCO core's extracted netlist |
| schematic | the hand-written netlists, with junction areas and estimated wire loads |
| transistors | every block as transistors, the VCO core extracted and the others schematic |
| model | the phase-domain model, on block runs of the same bench at the same corner |
| fitted VCO | a behavioural oscillator and dividers fitted to the VCO's runs at the corner |
| RTL, routed | `pll_ctrl` in Icarus, and placed and routed by the OpenROAD flow |

<!-- results table: figures of one CI run, replaced as a whole -->
| Row | Limit | tt | ss | ff | Source | Bench |
|---|---|---|---|---|---|---|
| lock_typical_start | ≥ 1000 ps | 1030.1 | | | transistors | loop |
| lock_typical_final | ≤ 100 ps | 49.3 | | | transistors | loop |
| lock_typical_held | ≤ 10 ps | 8.43 | | | transistors | loop |
| agreement_typical | ≤ 20 % | 7.30 | | | model against transistors | loop |
| power | ≤ 36 mW | 20.58 | | | transistors | loop |
| static_phase_error | ≤ 50 ps | 10.6 | 7.4 | 6.6 | schematic | pfd_cp |
| static_phase_error_mismatch | ≤ 50 ps | 23.5 | | | schematic, 20 samples | pfd_cp |
| tune_low | ≤ 3.92 GHz | 3.688 | 3.542 | 3.840 | extracted | vco_tune |
| tune_high | ≥ 4.08 GHz | 4.273 | 4.131 | 4.410 | extracted | vco_tune |
| band_overlap | ≥ 30 % | 56.5 | 49.4 | 61.9 | extracted | vco_tune |
| vco_stress | ≤ 1.3 V | 1.222 | 1.156 | 1.286 | extracted | vco_tune |
| jitter (stretch 1200 fs, met) | ≤ 1500 fs | 273 | | | model, device noise | model |
| doubler_gain (stretch) | ≥ 2 dB | 2.72 | | | model | model |
| spur_125m, 40 / 60 % duty | ≤ −45 dBc | −84.1 / −93.7 | −89.1 / −92.3 | −84.2 / −94.9 | schematic | spur |
| spur_62m5, 40 / 60 % duty | ≤ −40 dBc | −73.8 / −75.1 | −92.7 / −66.3 | −82.2 / −66.1 | schematic | spur |
| bandwidth | 1.2 to 2.8 MHz | 2.34 | 2.48 | 2.12 | model | model |
| phase_margin | ≥ 50° | 59.2 | 57.9 | 57.0 | model | model |
| cold_lock | ≤ 40 µs | 27.14 | 27.14 | 27.14 | model | model |
| relock (stretch 0.5 µs, missed) | ≤ 2 µs | 1.472 | **2.216** | 1.472 | model | realign_phases |
| lock_start | ≥ 1000 ps | 1099.4 | 1109.1 | 1099.5 | schematic, fitted VCO | settle |
| lock_final | ≤ 100 ps | 38.6 | 61.5 | 37.9 | schematic, fitted VCO | settle |
| lock_held | ≤ 10 ps | 7.13 | 6.73 | 5.63 | schematic, fitted VCO | settle |
| agreement | ≤ 20 % | 2.30 | 3.25 | 1.80 | model against settle | settle |
| cycles_count | 31.99 to 32.01 | 32.000 | 32.000 | 32.000 | transistors | cycles |
| cycles_sign | 1 | 1 | 1 | 1 | transistors | cycles |
| logic_cases, _failures, _reset_unknown | ≥ 6, 0, 0 | 42, 0, 0 | | | RTL | logic |
| flow_violations, _setup_slack, _hold_slack | 0, ≥ 0, ≥ 0 ns | 0, 0.2291, 0.0985 | | | routed | flow |
| release_margin (own) | ≥ 90° | **83.0** | 120.9 | **40.8** | schematic | realign_phases |
| realign_error (own) | ≤ 300 ps | 132.8 | **635.6** | 201.3 | schematic | realign_phases |
| ref_return_pfd_pulses (own) | 0 | 0 | | | schematic | ref_return |
| ref_return_pump_settled (own) | ≥ 0 ns | 67.7 | | | schematic | ref_return |
| band_lock_step (own) | ≤ 0.32 V | 0.287 | 0.305 | 0.252 | extracted | vco_tune |
| trim_sign (own), 40 / 60 % | 1 | 1 / 1 | 1 / 1 | 1 / 1 | schematic | spur |
| replica_margin (own) | ≥ 60° | 86.8 | 85.2 | 85.8 | schematic | cp_loop |
| dummy_margin (own) | ≥ 60° | 71.6 | 73.8 | 69.6 | schematic | cp_loop |
| sink_margin (own) | ≥ 60° | 116.2 | 110.0 | 124.7 | schematic | cp_loop |
| ref_loss_hold (own) | ≤ 8 ns | 4.57 | 4.83 | 4.40 | schematic | ref_loss |
| ref_loss_droop (own) | ≤ 3 mV | 1.40 | 0.84 | 2.30 | schematic | ref_loss |
| release_step (own) | ≤ 20 ps | 4.6 | 6.5 | 3.7 | schematic | divider_release |
| pump_sign (own) | 1 | 1 | 1 | 1 | transistors | pump_sign |
| pump_current_up (own) | 380 to 420 µA | 400.8 | 396.2 | 405.8 | schematic | cp |
| pump_current_down (own) | 380 to 420 µA | 400.5 | 396.1 | 405.1 | schematic | cp |
| pump_match (own) | ≤ 5 % | 0.42 | 0.22 | 0.87 | schematic | cp |
| loop_tone (own) | ≤ −60 dBc | −71.47 | | | transistors | loop |
| loop_vbp_ripple (own) | ≤ 1 mV | 0.21 | | | transistors | loop |
| settle_tone (own) | ≤ −60 dBc | −73.2 | −71.1 | −72.8 | schematic, fitted VCO | settle |
| vbp_ripple (own) | ≤ 1 mV | 0.20 | 0.31 | 0.51 | schematic, fitted VCO | settle |
| vco_drift (own) | ≥ 0 mV | **−70.0** | **−364.2** | 70.7 | extracted | vco_drift |
| vco_drift_stress (own) | ≤ 1.3 V | 1.2696 | 1.2183 | **1.3277** | extracted | vco_drift |
<!-- end of results table -->

The jitter, doubler, power and typical-lock rows are judged at tt by the specification, and the ref_return rows at tt by the project. The relock row is read for a release code calibrated at the temperature of the wake. It misses at ss since the model bench reads the VCO's lowest gain across the whole vtune window, 94.4 MHz/V at ss in this run (datasheet, Lock and relock).

The static_phase_error rows are those of the PFD and pump alone: pfd_cp drives the PFD from equal 50 ps edges through 100 Ω with an ideal 50 µA pump bias. The pll's own ref2x and fb drivers and the top level's loads on ref2x, fb, up and dn, which it leaves out, add to the offset. The spur rows are read at exactly 40 and 60 % duty with the bench's reference of 100 ps edges through 50 Ω. The 62.5 MHz spur after trim follows the residue of the trim's last step, from zero to one step, so at other duty cycles or edges it can lie up to about 30 dB above these figures. The worst case over the 40 to 60 % range has not been read.

The clean-clone CI run of d22a8ce gave the same 55 figures and took 53.2 min of wall time and 357 CPU minutes (670 %) on 8 cores at a mean 1-minute load of 7.20, spec stage 2795 s, faults 356 s. The clean-clone CI run of b9828ff, whose circuits, benches and logic equal those of 336c21f, ran on a machine of the slower kind (Xeon at 2.00 GHz, 8 cores): exit 0, 102.4 min of wall time and 735 CPU minutes (717 %) at a mean 1-minute load of 7.63, spec stage 5502 s, faults 544 s, the loop bench 4611 s of CPU. That is past the 100 min aim and inside the 120 min bound (ci_time). Every other row's worst figure equals that of the run of 4f97a77; the settle rows moved on that machine inside their limits (start 1109.35 / 1099.14 / 1099.53 ps, final 38.82 / 61.16 / 37.87 ps, held 7.21 / 6.66 / 5.63 ps at tt / ss / ff); the cause was not looked for. The clean-clone CI run of 8bb863a, which makes realign_phases cheaper, ran on the same machine kind: exit 0, 117.3 min of wall time (1:57:16) and 786 CPU minutes (46961 s user, 221 s system, 670 %) at a mean 1-minute load of 7.26 (106 samples from the 11th minute on), spec stage 6138 s, faults 804 s, 47 of 52 spec items and all four faults as before. realign_phases took 46, 63 and 44 release runs and 4012, 5418 and 3945 s of CPU (wall 2589, 3699 and 2902 s) at tt, ss and ff, with the same codes and figures. The other benches took from 7 % less to 45 % more CPU than in the run of b9828ff for unchanged decks, most of them 12 to 35 % more (loop 5191 s against 4611 s, settle 1746 to 1914 s against 1445 to 1563 s, vco_tune 734 to 813 s against 545 to 637 s), so the host ran slower that day, and the run kept only 2.7 min inside the bound. The time of each bench is in the [design manual](doc/manual.md#benches-and-run-time).

## Commands

The tests run the unit tests of the measurement code and the model, the VCO core's own sign-off and then the whole sign-off with a job count of the machine's cores, and print the open items:

    make test

The whole transistor loop at tt, run until settled, and its lock transient in `doc/lock_transient.png`:

    make loop

`make plots` redraws the tuning curves at tt, ss and ff in `doc/tuning_curves.png`. `make -k -j 4 crossings` runs each block's shortest bench, the benches of the PFD, pump and trimmed reference inside the loop, the whole transistor loop, and realign_phases at two of the corners, at the four crossing corners outside CI ([Crossing corners](doc/crossings.md)). `make bench BENCH=standby CORNER=tt` reads the supply current in standby. `make bench BENCH=vco_tune CORNER=ss` runs one bench at one corner while designing. `make layout` draws, checks and extracts the VCO core, `make logic` synthesises `pll_ctrl` and runs its testbench, and `make flow` places and routes it.

## Tools

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Icarus Verilog and Yosys with `read_slang`, OpenROAD with the stock flow scripts under `$FLOW_HOME`, Python 3 with NumPy, SciPy, matplotlib, pytest and cocotb (installed into `build/venv` by the Makefile), and a Python with KLayout's `klayout` module named by `$PYTHON_EXE`. `signoff` is the project's sign-off command, a tool that the project needs and does not contain. It runs the benches at every corner, the kit's KLayout DRC deck, and Magic and netgen for extraction and LVS, and holds every figure to the specification's limits. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`.

## Release run

`signoff run --release` was run once on each configuration of commit 4f97a77, the commit of the CI run above, in a clone beside the shared documents. The VCO core ended SIGNOFF PASS (lock, DRC, LVS, extraction, its two spec items and its fault). The whole design ended SIGNOFF FAIL with exit status 1 after 63.2 min: 47 of its 52 spec items passed and all four faults were caught, and the release refused the five spec items that `signoff/pending` holds open (relock at ss, release_margin at tt and ff, realign_error at ss, vco_drift at tt and ss, vco_drift_stress at ff), because at a release a pending row no longer counts as open and none of them carries the three attempts' records of an out-of-reach row. Its figures equal those of the CI run.

## Open items

`signoff/pending` lists every figure not met and every part not built, and CI prints it after the sign-off. It holds:

- release_margin and realign_error, each with three recorded attempts at the release
- vco_drift and vco_drift_stress, each with three recorded attempts at the VCO over temperature
- relock at ss, with three recorded trials on the model, missed since the window's lowest VCO gain is read across the window, behind the realign_error miss
- realign and div2_release_runt, behind the release rows, which wait on div2_cml's release redesign
- release_code_temperature, the release code calibrated once while the dividers' latency moves with temperature
- bandwidth_window, the loop bandwidth outside its limits at the vtune window's ends with ss devices
- coil_tc, the coil model's missing temperature coefficient
- vco_float_nets, the extracted VCO core's floating resistor bodies, which signoff ties to ground
- the crossings that miss or were not read ([Crossing corners](doc/crossings.md))
- ci_time, the CI run's margin on a slower machine
