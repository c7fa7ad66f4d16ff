# kalsampleclock datasheet

kalsampleclock is a 4.0 GHz integer-N charge-pump PLL for an ADC sampling clock on IHP SG13G2 at 1.2 V. A 62.5 MHz reference is trimmed for duty cycle and doubled to a 125 MHz comparison rate, and the loop divides by 32. The control logic `pll_ctrl` searches the VCO band, trims the reference duty cycle, calibrates the divider release state, detects lock and loss of reference, holds the VCO over a lost reference and relocks when it returns, and sequences standby and wake.

## Sources and corners

Every figure names its corner, its source and the run that made it. The VCO core with its bank is drawn (`doc/vco_layout.png`), and every figure that involves the VCO comes from its extracted netlist, except the settle bench's, whose behavioural oscillator is fitted to runs of it. The sources are:

| Source | Meaning |
|---|---|
| extracted | the drawn VCO core's extracted netlist (capacitance only) |
| schematic | ngspice on the hand-written netlists of the other blocks, with junction areas and estimated wire loads |
| transistors | every block as transistors, the VCO core extracted and the other blocks schematic |
| model | the phase-domain model in `model/`, with the parameters that the same bench measures on the same blocks at that corner |
| RTL | the SystemVerilog of `pll_ctrl` in Icarus |
| flow | `pll_ctrl` placed and routed by the stock OpenROAD flow |

The corners are tt (1.2 V, 27 C), ss (1.14 V, 105 C, slow devices, worst-case resistors and capacitors) and ff (1.26 V, −40 C, fast devices, best-case resistors and capacitors).

"CI run" is the clean-clone run of `.ci/run` on commit 4f97a77 with an empty HOME and a copy of the shared documents beside the clone (8 cores, 54.8 min of wall time and 379 CPU minutes, spec stage 2882 s, fault stage 360 s). It runs `make test`, which signs off the VCO core with `signoff/vco_core.toml` and then the whole design with `signoff run -v signoff/kalsampleclock.toml`, and the bench named in each row made the figure. Its verdict is SIGNOFF PASS for the VCO core and SIGNOFF OPEN for the whole design: 47 of 52 spec items met, all four faults caught, exit status 0. The figures that the benches print beside the rows (the loop, phase noise, lock, wake and realignment tables below) are from the same run. The rows that are not met and the parts that are not built are listed with their reasons and best figures in `signoff/pending`, and in words at the end of this sheet.

## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 1.14 to 1.26 V |
| Temperature | −40 to 105 C |
| Reference | 62.5 MHz, CMOS levels, 40 to 60 % duty |
| Comparison frequency | 125 MHz (doubled reference) |
| Output | 4.0 GHz differential CML into 300 fF a side |
| Divide ratio | 32 (div2_cml retimed by the tank, div16_tspc) |
| Register bus | APB-style on pclk, 20 to 200 MHz, 8-bit data, 4-bit address (`doc/registers.md`) |

## Loop

| Parameter | tt | ss | ff | Source |
|---|---|---|---|---|
| Pump current at code 2 with the bias block, at the lock point | 419 µA | 357 µA | 493 µA | schematic, CI run, model |
| R1 with the hold switch, at the lock point | 3973 Ω | 4546 Ω | 3514 Ω | schematic, CI run, model |
| C1 | 130.8 pF | 143.8 pF | 117.7 pF | schematic, CI run, model |
| C2 | 5.03 pF | 5.53 pF | 4.53 pF | schematic, CI run, model |
| R3, C3 | 1495 Ω, 2.02 pF | 1664 Ω, 2.22 pF | 1339 Ω, 1.82 pF | schematic, CI run, model |
| vtune load of the VCO at the lock point | 0.49 pF | 0.48 pF | 0.45 pF | extracted, CI run, model |
| Band of the logic's search, lock voltage | 9, 0.569 V | 13, 0.511 V | 4, 0.685 V | extracted, CI run, model |
| VCO gain at the lock point | 184 MHz/V | 200 MHz/V | 161 MHz/V | extracted, CI run, model |
| VCO gain over the vtune window, read at five points across it | 103 to 186 MHz/V | 94 to 206 MHz/V | 99 to 164 MHz/V | extracted, CI run, model |
| PFD reset pulse in the pump deck (design target 150 to 250 ps) | 196 ps | 233 ps | 163 ps | schematic, CI run, model |

The pump scales its 400 µA by 0.5, 0.75, 1 and 1.5 with icp. The filter is an rppd R1 in series with the hold switch, cap_cmim C1 and C2, and an R3–C3 ripple pole. The VCO has 16 bands, band 0 lowest, in a binary cap_cmim bank. The duty trim has a sign and a 7-bit magnitude; duty7 = 1 delays the rising edges of the trimmed reference and advances the falling edges. The PFD's reset is timed by an rppd ramp into NMOS gate oxide, and its pulse lies inside the design target at every corner.

The loop may hold its lock anywhere in the vtune window, so the model bench also reads the loop at the window's lowest and highest VCO gain.

| Figure | tt | ss | ff | Source, run |
|---|---|---|---|---|
| Bandwidth at the window's lowest / highest gain | 1.30 / 2.36 MHz | 1.15 / 2.55 MHz | 1.33 / 2.16 MHz | model, CI run, model |
| Phase margin at the window's lowest / highest gain | 59.2 / 59.7° | 60.3 / 57.9° | 57.0 / 59.9° | model, CI run, model |

At ss the bandwidth at the window's lowest gain, 1.15 MHz, misses the 1.2 MHz lower limit. The bandwidth row is read at the lock point and is met, and the miss at the window's end stands in `signoff/pending` as bandwidth_window.

## Specification rows

Every figure in this table is from the CI run.

| Row | Limit | tt | ss | ff | Source | Bench |
|---|---|---|---|---|---|---|
| Lowest frequency, band 0 at vtune 0.30 V | ≤ 3.92 GHz | 3.688 | 3.542 | 3.840 | extracted | vco_tune |
| Highest frequency, band 15 at VDD − 0.30 V | ≥ 4.08 GHz | 4.273 | 4.131 | 4.410 | extracted | vco_tune |
| Smallest adjacent band overlap | ≥ 30 % | 56.5 | 49.4 | 61.9 | extracted | vco_tune |
| Largest thin-oxide stress in the VCO | ≤ 1.3 V | 1.222 | 1.156 | 1.286 | extracted | vco_tune |
| Integrated jitter, 10 kHz to 20 MHz (stretch 1.2 ps) | ≤ 1.5 ps | 273 fs | | | model, an estimate from device noise | model |
| Spur at 125 MHz, 40 / 60 % reference duty, after trim | ≤ −45 dBc | −84.1 / −93.7 | −89.1 / −92.3 | −84.2 / −94.9 | schematic with the corner's VCO gain | spur |
| Spur at 62.5 MHz, 40 / 60 % reference duty, after trim | ≤ −40 dBc | −73.8 / −75.1 | −92.7 / −66.3 | −82.2 / −66.1 | schematic with the corner's VCO gain | spur |
| Static phase error, no trim, worst of vc at 0.35, 0.5 and 0.65 VDD | ≤ 50 ps | 10.6 | 7.4 | 6.6 | schematic | pfd_cp |
| Static phase error, worst of 20 mismatch samples | ≤ 50 ps | 23.5 | | | schematic | pfd_cp |
| Closed-loop bandwidth at the lock point | 1.2 to 2.8 MHz | 2.34 | 2.48 | 2.12 | model with the corner's filter | model |
| Phase margin, worst of the lock point and the window ends | ≥ 50° | 59.2 | 57.9 | 57.0 | model with the corner's filter | model |
| Cold lock with band search, release calibration and duty trim | ≤ 40 µs | 27.14 | 27.14 | 27.14 | model with the logic's step times | model |
| Relock after 100 µs standby, from the wake request (stretch 0.5 µs) | ≤ 2 µs | 1.472 | 2.216 (missed) | 1.472 | model from the latest and earliest first errors of the whole-cycle sweep, with the corner's block figures | realign_phases |
| Power of the loop with the output buffer | ≤ 36 mW | 20.58 | | | transistors | loop |
| Phase error at the first comparison | ≥ 1000 ps | 1030 | | | transistors | loop |
| Largest error, last 16 comparisons | ≤ 100 ps | 49.3 | | | transistors | loop |
| Pair-mean drift, last 8 pairs | ≤ 10 ps | 8.43 | | | transistors | loop |
| Model against transistors, phase step | ≤ 20 % | 7.30 | | | model and transistors | loop |
| Phase error at the first comparison, settling run | ≥ 1000 ps | 1099 | 1109 | 1100 | schematic, behavioural VCO and dividers fitted to the lock search | settle |
| Largest error, last 16 comparisons, settling run | ≤ 100 ps | 38.6 | 61.5 | 37.9 | as above | settle |
| Pair-mean drift, settling run | ≤ 10 ps | 7.13 | 6.73 | 5.63 | as above | settle |
| Model against the settling run | ≤ 20 % | 2.30 | 3.25 | 1.80 | model and schematic | settle |
| VCO periods per feedback period, ten cycles | 31.99 to 32.01 | 32.000 | 32.000 | 32.000 | transistors | cycles |
| Correction sign from early and late edges | 1 | 1 | 1 | 1 | transistors | cycles |
| Logic cases, failures, unknown outputs after reset | ≥ 6, 0, 0 | 42, 0, 0 | | | RTL | logic |
| Routing violations, worst setup and hold slack, slow and fast corners with 5 % derate | 0, ≥ 0 ns, ≥ 0 ns | 0, 0.2291 ns, 0.0985 ns | | | flow | flow |

The static phase error rows are those of the PFD and pump alone: pfd_cp drives the PFD from equal 50 ps edges through 100 Ω with an ideal 50 µA pump bias. The pll's own ref2x and fb drivers and the top level's loads on ref2x, fb, up and dn, which it leaves out, add to the offset. The spur rows are read at exactly 40 and 60 % duty with the bench's reference of 100 ps edges through 50 Ω. The 62.5 MHz spur after trim follows the residue of the trim's last step, from zero to one step, so at other duty cycles or edges it can lie up to about 30 dB above these figures. The worst case over the 40 to 60 % range has not been read.

The doubler's in-band gain at 100 kHz against the same loop at 62.5 MHz and N = 64 is 2.72 dB at tt (CI run, model, stretch row ≥ 2 dB), and the same bench reads 2.81 dB at ss and 2.66 dB at ff. The jitter, power and whole-loop rows are set at tt only. The logic's placement and routing are described in `doc/flow.md`.

## Project rows

Every figure in this table is from the CI run.

| Row | Limit | tt | ss | ff | Source | Bench |
|---|---|---|---|---|---|---|
| release_margin, tank phase from the retimed release to div2_core's runt window | ≥ 90° | 83.0 | 120.9 | 40.8 | schematic, tank-like source | realign_phases |
| realign_error, worst first fb error over the source phase at the calibrated code | ≤ 300 ps | 132.8 (code 4) | 635.6 (code 5) | 201.3 (code 3) | schematic, tank-like source | realign_phases |
| PFD pulses before the hold release on a reference return | 0 | 0 | | | schematic, dividers as a delay at the calibrated code | ref_return |
| Pump settle margin before the first comparison after a return | ≥ 0 ns | 67.7 | | | as above | ref_return |
| Lock voltage step between adjacent bands | ≤ 0.32 V | 0.287 | 0.305 | 0.252 | extracted | vco_tune |
| Trim polarity, 40 / 60 % duty | 1 | 1 / 1 | 1 / 1 | 1 / 1 | schematic | spur |
| Replica loop phase margin, worst of vc 0.35, 0.5, 0.65 VDD | ≥ 60° | 86.8 | 85.2 | 85.8 | schematic | cp_loop |
| Dummy buffer phase margin, same points | ≥ 60° | 71.6 | 73.8 | 69.6 | schematic | cp_loop |
| Sink amplifier loop phase margin, same points | ≥ 60° | 116.2 | 110.0 | 124.7 | schematic | cp_loop |
| Hold after a lost reference | ≤ 8 ns | 4.57 | 4.83 | 4.40 | schematic | ref_loss |
| C1 move after a lost reference | ≤ 3 mV | 1.40 | 0.84 | 2.30 | schematic | ref_loss |
| Release step error, each code against one VCO cycle | ≤ 20 ps | 4.6 | 6.5 | 3.7 | schematic, ideal tank | divider_release |
| Pump sign at the loop level | 1 | 1 | 1 | 1 | transistors | pump_sign |
| Pump source current, code 2, vc 0.6 V, ideal 50 µA bias | 380 to 420 µA | 400.8 | 396.2 | 405.8 | schematic | cp |
| Pump sink current, same point | 380 to 420 µA | 400.5 | 396.1 | 405.1 | schematic | cp |
| Pump source-sink match over vc 0.3 V to VDD − 0.3 V | ≤ 5 % | 0.42 | 0.22 | 0.87 | schematic | cp |
| Largest deterministic tone of the settled whole transistor loop | ≤ −60 dBc | −71.47 at 13.18 MHz (fb edges; vtune −91.95) | | | transistors | loop |
| Largest deterministic tone of the settling run | ≤ −60 dBc | −73.2 at 10.7 MHz | −71.1 at 8.9 MHz | −72.8 at 4.4 MHz | schematic, behavioural VCO | settle |
| vco_drift, smallest distance of a window-end lock moved between −40 and 105 C from the ends of the control range | ≥ 0 mV | −70.0 | −364.2 | 70.7 | extracted, coil winding at its temperature coefficient, CI run | vco_drift |
| vco_drift_stress, thin-oxide stress at the rails of bands 0 and 15 at −40 and 105 C, same coil | ≤ 1.3 V | 1.2696 | 1.2183 | 1.3277 | as above | vco_drift |
| vbp sampled once a comparison, peak to peak | ≤ 1 mV | 0.21 (loop), 0.20 (settle) | 0.31 (settle) | 0.51 (settle) | transistors and schematic | loop and settle |

A tone of the loop bench is read over the last 512 ns of a noiseless run, so it is deterministic and is not random jitter; the loop and settle benches print the deterministic jitter that it implies (15 fs for the loop at tt).

## Lock and relock

| Figure | tt | ss | ff | Source, run |
|---|---|---|---|---|
| Cold lock with band search, release calibration and duty trim | 27.14 µs | 27.14 µs | 27.14 µs | model with the logic's step times, CI run, model |
| Relock after 100 µs of standby, from the wake request to within 10 ps, release code calibrated at the temperature of the wake | 1.472 µs | 2.216 µs (missed) | 1.472 µs | model, CI run, realign_phases |
| Relock from the latest / the earliest first error of the whole-cycle sweep | 1.472 / 1.320 µs | 2.216 / 1.528 µs | 0.384 / 1.472 µs | model, CI run, realign_phases |
| Relock from a late first error of 150 ps, 300 ps and 1 ns, at the window's lowest gain | 1.504, 1.704 and 1.952 µs | 1.720, 1.976 and 2.344 µs | 1.408, 1.544 and 1.688 µs | model, the relock code of `model/sequence.py` on the block figures that realign_phases printed in the CI run of 4f97a77 ([Design review](design_review.rst), K3 and K4) |
| Relock from an early first error of 150 ps, 300 ps and 1 ns, at the window's lowest gain | 1.512, 1.704 and 1.952 µs | 1.704, 1.968 and 2.336 µs | 1.416, 1.544 and 1.688 µs | as above |

The relock row misses at ss: 2.216 µs from the latest first error of +635.6 ps, against at most 2 µs. The relock code takes the lowest VCO gain in the vtune window, and the model bench reads each band at five points across the whole window. In the CI run that gain is 94.4 MHz/V at ss (103.0 and 98.9 MHz/V at tt and ff), where the CI run of 97602fd read 156 MHz/V at ss from three points within 0.1 V of vpreset. On the gains read across the window, 2 µs at ss needs the first error within about ±300 ps (1.976 µs from +300 ps), the realign_error limit, and 1.3 µs (design review, K4) is out of reach at ss even from 150 ps (1.720 µs). So the relock row at ss follows the realign_error miss there. Three trials of the loop's settings for the relock, run on the model with the same block figures, are recorded with the relock row in `signoff/pending`: the release codes beside the calibrated one, the pump at its largest current scale through the relock, and that scale with R1 partly shorted through the relock (met on the model at 1.880 µs, not built).

The relock figure holds for a release code calibrated at the same temperature as the wake. The logic calibrates the code once, at cold lock, and the dividers' latency from the release moves by about 1 ns from −40 to 105 C at ss. A code calibrated at −40 C therefore puts the first fb edge of a wake at 105 C about 1 ns early, and from that error the model's relock code gives 2.336 µs at ss at the window's lowest gain (table above), past the 2 µs limit (design review, K3). This stays so until the release code tracks temperature. No run has yet calibrated at one temperature and released at the other.

## Phase noise

Phase noise is an estimate from device noise and simulated sensitivities (model), because ngspice devices are silent in transient. The model bench computes the output phase noise by source at every corner and prints the single-sideband phase noise L at four offsets, the normalised in-band floor and the jitter integrated from 10 kHz to 20 MHz with each source's part of it. The normalised in-band floor is the phase noise at 100 kHz less 20 log N and 10 log of the 125 MHz comparison rate.

| Figure | tt | ss | ff | Source, run |
|---|---|---|---|---|
| Phase noise at 10 kHz offset | −105.9 dBc/Hz | −104.0 dBc/Hz | −108.2 dBc/Hz | model, CI run, model |
| Phase noise at 100 kHz offset | −110.7 dBc/Hz | −108.4 dBc/Hz | −113.1 dBc/Hz | model, CI run, model |
| Phase noise at 1 MHz offset | −110.2 dBc/Hz | −108.0 dBc/Hz | −112.5 dBc/Hz | model, CI run, model |
| Phase noise at 10 MHz offset | −133.2 dBc/Hz | −131.7 dBc/Hz | −135.1 dBc/Hz | model, CI run, model |
| Normalised in-band floor at 100 kHz | −221.7 dBc/Hz | −219.5 dBc/Hz | −224.2 dBc/Hz | model, CI run, model |
| Integrated jitter, 10 kHz to 20 MHz | 273 fs | 357 fs | 203 fs | model, CI run, model |
| Pump's part of the jitter | 248 fs | 320 fs | 185 fs | model, CI run, model |

The pump's current noise dominates the jitter at every corner. `doc/phase_noise.png` draws the spectrum by source at tt from the CI run.

## Output

The output buffer drives 300 fF a side. The cmlbuf bench drives the buffer from a balanced ideal 4 GHz sine of 0.7 V peak to peak differential through 150 Ω a side. It prints the swing, the duty cycle at the differential output's zero crossings, the output common mode, the 20 to 80 % rise time, the supply current and the current with en low. The cmlbuf bench is not a CI bench. These figures, the duty cycle among them, are of the buffer alone, driven from a 0.7 V p-p sine. In the pll the tank drives it harder, so the output swing in use is larger and has not been read in a recorded run.

| Figure | tt | ss | ff | Source, run |
|---|---|---|---|---|
| Output duty cycle | 50 % | 50 % | 50 % | schematic, `signoff sim` of cmlbuf on commit f1257d4 |
| Output swing into 300 fF, differential p-p | 810.5 mV | 714.1 mV | 862.7 mV | as above |
| Output common mode | 0.802 V | 0.728 V | 0.878 V | as above |
| 20 to 80 % rise time | 51.4 ps | 51.7 ps | 51.0 ps | as above |
| Buffer supply current, running and with en low | 5.75 mA and 0.31 µA | 5.38 mA and 1.91 µA | 6.12 mA and 0.04 µA | as above |

## Wake and realignment

On a wake the logic releases div16_tspc and div2_cml on the rising ref2x edge after its waits, and div2_cml through div2_retime, a CML flop clocked by the tank. The release state code is set at cold lock by the logic's search over trial releases. The realign_phases bench runs realign and the dividers from a tank-like source: a bench-only delay on div2_retime's clock over one VCO cycle finds div2_core's runt window, and the tank phase at the release is stepped over the whole cycle at each code that the model's copy of the logic's search visits. A pair of runs at 0 and 180° measures the delay that the pll's doubler-driven ref2x and its fb load add, and every error carries it. Relock starts from the latest and from the earliest first error at the calibrated code, with the block figures that the same bench measures at its corner, and the row reads the larger (Lock and relock).

| Figure | tt | ss | ff | Source, run |
|---|---|---|---|---|
| Sampler window W for the search's tie rule | 143.0 ps | 165.2 ps | 118.4 ps | schematic, CI run, realign_phases |
| Carried drive delay (release part + divider part) | 16.3 ps (8.4 + 7.9) | 26.0 ps (16.0 + 9.9) | 9.5 ps (2.7 + 6.8) | schematic, CI run, realign_phases |
| Search scores by code, calibrated code | 3: 8, 4: 2, 5: −8; code 4 | 3: 14, 4: 14, 5: 6, 6: −18; code 5 | 3: −6, 2: 8; code 3 | schematic, CI run, realign_phases |
| First fb error over the source phase at the calibrated code | −86.9 to 132.8 ps | −101.9 to 635.6 ps | −201.3 to 17.4 ps | schematic, CI run, realign_phases |
| Pump current, lowest VCO gain in the window, vtune load | 418.8 µA, 103.0 MHz/V, 0.486 pF | 356.9 µA, 94.4 MHz/V, 0.476 pF | 492.5 µA, 98.9 MHz/V, 0.447 pF | schematic and extracted, CI run, realign_phases |
| C1 and vtune droop over 100 µs standby | −0.01 / −1.70 mV | −0.32 / −0.43 mV | −0.01 / −2.77 mV | schematic, CI run, realign_phases |
| Runt window of div2_core against the release, source phase | 263.0 to 275.6° | 146.2 to 237.7° | 42.2 to 45.0° | schematic, CI run, realign_phases |
| Wake request to the first comparison | 0.288 µs | 0.288 µs | 0.288 µs | RTL waits, CI run, model |
| VCO start from en, and its margin to the wake wait | 54 ns, 58 ns | 85 ns, 27 ns | 37 ns, 75 ns | extracted, CI run, model |
| First comparison after a reference return, at the calibrated code 4 | −4.9 ps | | | schematic, CI run, ref_return |
| Hold release after the reference returns | 124.3 ns | | | schematic, CI run, ref_return |

The wake bench runs the whole pll subcircuit and realign from standby at the RTL's waits and restarts the tank at four phases. It runs outside CI (`signoff sim` on commit 7bca034, whose waits are those of the CI run and whose circuits predate refbuf_trim's trim bank of 608a733 and f898cfc, the PFD's ramp-timed reset and the sampler's 8 µm window ramp resistor). At ss the VCO started 89 ns after en and the pump's bias settled within 5 mV 60 ns after the hold release, against waits of 112 and 80 ns; at ff 37 and 28 ns. Those runs used duty code 0, and their first fb edges came about 160 ps (ss) and 75 ps (ff) later than the block runs at the same codes. Single runs at one start phase (`doc/failures/wake-first-edge-offset.md`) trace 147.0 and 59.8 ps of that to the untrimmed alternation of ref2x, which the wake bench now removes by presetting the trimmed code, and the rest (+25.3 ps at ss, +6.9 ps at ff) to the doubler's ref2x edge and the PFD's load on fb, the delay that realign_phases now carries.

## VCO over temperature

The logic picks the band once, at cold lock. The vco_drift bench runs the extracted VCO with its loads at the corner's process, supply and passives at −40 and 105 C, with the coil's winding on the temperature coefficient of the kit's aluminium (3.53e-3 per kelvin), finds the band as the logic's search does at −40 C, and moves a lock at either end of the vtune window to the other temperature (CI run).

| Figure | tt | ss | ff |
|---|---|---|---|
| Band found at −40 C, its 4.0 GHz lock voltage there | 9, 0.561 V | 12, 0.663 V | 5, 0.539 V |
| Frequency move at mid-range from −40 to 105 C | −23.1 MHz | −38.2 MHz | −6.1 MHz |
| Lock voltage of that lock at 105 C | 0.693 V | 1.066 V (past the range) | 0.584 V |
| Worst window-end lock after the move, against the control range | 0.230 V cold from 0.420 V hot, −70.0 mV | 1.204 V hot from 0.741 V cold, −364.2 mV | 0.371 V cold from 0.441 V hot, +70.7 mV |
| Largest thin-oxide stress at the rails, −40 / 105 C | 1.2696 / 1.2136 V | 1.2183 / 1.1498 V | 1.3277 / 1.2779 V |

At ss the band tops out at 3.9858 GHz hot, 22.9 MHz short of a cold lock at the window's top, so the −364.2 mV reads the move along the curve's end segment. The stress at −40 C comes from the coil's lower loss: its Q rises to about 13 and the tank's swing by about a fifth.

## Block benches

Each block bench ran with `signoff sim signoff/kalsampleclock.toml BENCH --corner C` outside CI (schematic), on the commit named in the last column. Apart from pfd_cp, none of these deck benches is a CI bench.

| Figure | tt | ss | ff | Bench | Run |
|---|---|---|---|---|---|
| Bias output current, each port | 50.3 µA | 42.6 µA | 59.5 µA | bias | 94158c0 |
| Bias start-up to 90 %, and wake to 90 % | 908 ns, 607 ns | 912 ns, 662 ns | 906 ns, 592 ns | bias | 94158c0 |
| Trim step per LSB, ramp switches below their resistors | 19.27 ps | 23.35 ps | 15.56 ps | refbuf_trim | f898cfc |
| ref_clk delay, bank of 608a733 (see below) | 140 ps | 182 ps | 110 ps | refbuf_trim | scratch copy, see below |
| Doubler delay (ref2x pulse width) | 1.40 ns | 1.94 ns | 1.03 ns | doubler | 94158c0 |
| PFD reset pulse from ideal edges, design target 150 to 250 ps | 198.3 ps | 236.4 ps | 163.6 ps | pfd | 079ddb3 |
| PFD reset pulse with the pump | 184.3 ps | 222.1 ps | 156.9 ps | pfd_cp | 079ddb3 |
| R1 branch at 1 MHz, total C | 3875 Ω, 138.6 pF | 4458 Ω, 152.4 pF | 3479 Ω, 124.9 pF | lpf | 94158c0 |
| div2_cml output swing, differential p-p | 1101 mV | 1055 mV | 1089 mV | div2_cml | 94158c0 |
| cml2cmos duty cycle | 49.6 % | 47.2 % | 51.1 % | cml2cmos | 94158c0 |
| div16_tspc clock to fb | 202 ps | 282 ps | 153 ps | div16_tspc | 94158c0 |
| Output buffer swing into 300 fF, differential p-p, buffer alone from a 0.7 V p-p sine (Output) | 810 mV | 714 mV | 863 mV | cmlbuf | 94158c0 |
| Sampler window W, 8 µm ramp resistor | 143.0 ps | 165.2 ps | 118.4 ps | sampler | d31d8cd |
| Window comparator trip points, fraction of VDD | 0.349 / 0.647 | 0.348 / 0.646 | 0.349 / 0.647 | vtune_window | 94158c0 |
| realign release of the dividers after its ref2x edge | 78.5 ps | 109.0 ps | 58.2 ps | realign | 94158c0 |

The ref_clk delay row comes from the refbuf_trim bench run with `signoff sim` in a scratch copy whose refbuf_trim equals that of commit 608a733, after the bank's off capacitors were shorted to the ramp node (failure note "The trim bank's off capacitors floated"); its smaller range is 2.39, 2.96 and 1.89 ns at tt, ss and ff. Neither has been read on the bank of f898cfc. The pfd_cp bench runs in CI for its static phase error rows, but the CI run keeps no printout of its reset pulse, so the pfd_cp row above is that of `signoff sim` on 079ddb3. The PFD block bench drives the PFD alone from ideal edges, so its reset pulse differs from the model bench's, which runs it from the doubler (Loop). The sampler's W equals the one that realign_phases read in the CI run (Wake and realignment).

## Supply current

The supply current in lock was measured at tt only in CI, because the loop bench runs at tt alone there. In standby bias_en stays high, so the bias block, the pump's amplifier loops and dummy buffer, the preset switch and the window comparators stay biased, while the VCO, the dividers and the output buffer are off. The standby bench runs the pll subcircuit with en low, hold high, the dividers and the PFD in reset and the 62.5 MHz reference running, and reads the mean supply current over the last eight reference periods of 258 ns, after the current had settled to within 0.1 % from period to period. Like the power row it leaves out the sampler, realign, the window comparators and the logic.

| Figure | tt | ss | ff | Source, run |
|---|---|---|---|---|
| Supply current in standby | 0.764 mA (0.916 mW) | 0.650 mA (0.741 mW) | 0.908 mA (1.144 mW) | schematic, `signoff sim` of standby on commit f5c6795 |


| Block | Locked, tt | Run |
|---|---|---|
| div2_cml (div2_retime and div2_core) and cml2cmos | 4.37 and 0.47 mA | schematic, block benches div2_cml and cml2cmos on 94158c0 |
| div16_tspc | 0.27 mA | schematic, block bench div16_tspc on 94158c0 |
| cmlbuf | 5.75 mA | schematic, block bench cmlbuf on 94158c0 |
| bias | 0.32 mA | schematic, block bench bias on 94158c0 |
| refbuf_trim and doubler | 0.07 and 0.03 mA | schematic, block benches refbuf_trim and doubler on 94158c0 |
| PFD | 0.15 mA | schematic, block bench pfd on 94158c0 |
| Whole loop, 20.58 mW at 1.2 V | 17.2 mA | transistors, CI run, loop |

div2_retime dumps div2_core's reset current to vdd while it runs, which raised the loop's power from 17.26 to 20.55 mW when div2_retime was added. The output buffer's current with en low is 0.31, 1.91 and 0.04 µA at tt, ss and ff (Output), and 0.0006 µA at slow and cold, 23.7 µA at fast and hot with low supply, 1.9 µA with ss devices and bcs passives and 0.04 µA with ff devices and wcs passives (`make crossings` on 0a9b29c, schematic).

## Plots

- `doc/vco_layout.png`: the drawn VCO core, written by `make layout` (`layout/snapshot.py`) in the CI run.
- `doc/tuning_curves.png`: the 16 bands at tt, ss and ff (extracted, the tuning tables of vco_tune in the clean-clone CI run of 94158c0; not redrawn since).
- `doc/lock_transient.png`: the whole transistor loop at tt with the pump's vbp and replica drain (loop bench in the CI run, drawn by `doc/plots.py lock` from its record; the run does not save the sink amplifier's bias).
- `doc/phase_noise.png`: output phase noise by source at tt with the integrated jitter (model bench's spectrum in the CI run, an estimate from device noise).

## Rows not met

Five rows are not met, and each stands in `signoff/pending` with its best figure:

- relock reads 2.216 µs at ss against at most 2 µs (1.472 µs at tt and ff), from the first error of +635.6 ps that realign_error reads at ss and the window's lowest VCO gain of 94.4 MHz/V. It is missed since the model bench reads the gain across the whole window. Three trials on the model (other release codes, the pump's largest current scale through the relock, and that scale with R1 partly shorted) are recorded with the row; the third meets at 1.880 µs on the model and is not built.
- release_margin reads 83.0, 120.9 and 40.8° at tt, ss and ff against at least 90°, because div2_core's runt window moves round the cycle against the retimed release over corners. Three attempts are recorded.
- realign_error reads 635.6 ps at ss against at most 300 ps (132.8 ps at tt, 201.3 ps at ff), from a late capture in div2_retime's master. Three attempts are recorded.
- vco_drift reads −70.0 mV at tt and −364.2 mV at ss against at least 0 (+70.7 mV at ff). Three attempts are recorded (a tail current proportional to absolute temperature, varactor taps that fall as the die heats, and those taps with a lower top tap), and none met it at ss.
- vco_drift_stress reads 1.3277 V at ff against at most 1.3 V. Three attempts are recorded, and each one that met it cost a row that is met now (vco_drift at ff, or band_lock_step at ss).

Not measured in CI: the supply current in lock at ss and ff (the loop bench at the crossings is in `doc/crossings.md`). The stretch row relock_stretch (0.5 µs) is missed at every corner (1.472 to 2.216 µs), and the jitter stretch row (1.2 ps) is met at tt (273 fs). The bandwidth at the vtune window's lowest gain, 1.15 MHz at ss, lies below the bandwidth row's 1.2 MHz limit, which the row reads at the lock point, and stands in `signoff/pending` as bandwidth_window (Loop). The coil model keeps its 27 C resistance outside the vco_drift bench. The extracted VCO core's floating rppd bodies are tied to ground by signoff (a tool item with a check that stands in), and the realign and div2_release_runt items stand behind the two release rows. At the crossings the block benches and realign_phases ran at all four corners on the circuits before the PFD, trim bank and sampler changes, and release_margin read 70.3, 40.8, 0 and 25.3° and realign_error 589.7, 388.6, 382.7 and 225.6 ps at slow and cold, fast and hot with low supply, ss devices with bcs passives and ff devices with wcs passives (`doc/crossings.md`). The PFD with the pump, the pump sign, the spurs with the trim, ten cycles early and late and the whole transistor loop ran at the four crossings on commit a87f2a4, all inside their limits except the loop's tone on the fb edges at slow and cold, −49.6 dBc at 4.9 MHz against the project's −60 dBc, whose source has not been found, and those benches need a solver shunt to find the whole pll's operating point at slow and cold. The CI run would take about 104 min on a machine 1.8 times slower than that of the CI run of 4115903, past the 100 min aim and inside the 120 min bound (ci_time).
