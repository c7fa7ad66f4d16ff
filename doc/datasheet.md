# kalsampleclock datasheet

kalsampleclock is a 4.0 GHz integer-N charge-pump PLL for an ADC sampling clock on IHP SG13G2 at 1.2 V. A 62.5 MHz reference is trimmed for duty cycle and doubled to a 125 MHz comparison rate, and the loop divides by 32. The control logic `pll_ctrl` searches the VCO band, trims the reference duty cycle, detects lock and loss of reference, holds the VCO over a lost reference and relocks when it returns, and sequences standby and wake.

Every figure below names its corner, its source and the run that made it. The VCO core with its bank is drawn (`doc/vco_layout.png`), and every figure that involves the VCO comes from its extracted netlist ("extracted VCO core"). "Schematic" figures come from ngspice on the hand-written netlists of the other blocks with junction areas and estimated wire loads. "Transistors" is every block as transistors with the extracted VCO core. "Model" figures come from the phase-domain model in `model/`, whose parameters the same run measures on the same blocks at that corner. The corners are tt (1.2 V, 27 C), ss (1.14 V, 105 C, slow devices, worst-case resistors and capacitors) and ff (1.26 V, -40 C, fast devices, best-case resistors and capacitors).

## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 1.14 to 1.26 V |
| Temperature | -40 to 105 C |
| Reference | 62.5 MHz, CMOS levels, 40 to 60 % duty |
| Comparison frequency | 125 MHz (doubled reference) |
| Output | 4.0 GHz differential CML into 300 fF a side |
| Divide ratio | 32 (CML divide-by-2, TSPC divide-by-16) |
| Register bus | APB-style on pclk, 20 to 200 MHz, 8-bit data, 4-bit address (`doc/registers.md`) |

## Loop

| Parameter | Value |
|---|---|
| Pump current | 400 µA at code 2, scaled by 0.5, 0.75, 1 and 1.5 |
| R1, C1 | 3.67 kΩ rppd in series with the hold switch, 3.92, 4.83 and 3.48 kΩ at the tt, ss and ff lock points; 130.8, 143.9 and 117.7 pF cap_cmim (CI run, model, measured on the lpf cell) |
| C2 | 5 pF cap_cmim, 5.03, 5.53 and 4.53 pF (same run) |
| R3, C3 | 1.5 kΩ rppd and 2 pF cap_cmim, 1.50, 1.66 and 1.34 kΩ and 2.02, 2.22 and 1.82 pF (same run) |
| Pump loops | replica loop, sink amplifier and dummy buffer, each with a Miller capacitor and a zero resistor; input mirror under cascodes |
| VCO bands | 16, band 0 lowest, binary cap_cmim bank |
| Duty trim | sign and 7-bit magnitude; duty7 = 1 delays rising edges of the trimmed reference and advances falling edges |

## Results

The specification and project rows of the clean-clone CI run of commit 7bca034 are in the results table of README, with their corner, source and bench, and those figures supersede the rows below wherever the two differ. That run carries div2_retime, the cut wake waits of 7 and 5 ref_clk cycles and the model bench's own release runs: cold lock reads 27.14 µs and relock 1.264, 1.304 and 1.264 µs at tt, ss and ff, bandwidth 2.29, 2.50 and 2.14 MHz, phase margin 59.5, 56.8 and 59.8°, jitter 314 fs at tt, and the loop at tt draws 20.55 mW. The rows below have not yet been rewritten from that run.

"CI run" is the clean-clone run of `.ci/run` on commit 9a84f6c (`make test`, which signs off the VCO core with `signoff/vco_core.toml` and then the whole design with `signoff run -j 4 -v signoff/kalsampleclock.toml`), and the bench named in each row made the figure. Both sign-offs ended SIGNOFF PASS: every row passed, and the three faults of the circuits and the logic were caught. The design targets and parts that are not met or not built are listed in `signoff/pending`. "Block bench X" is `signoff sim signoff/kalsampleclock.toml X --corner C`, run at each corner while the block was designed.

### Specification rows

| Row | Limit | tt | ss | ff | Source | Run |
|---|---|---|---|---|---|---|
| Lowest frequency, band 0 at vtune 0.30 V | ≤ 3.92 GHz | 3.697 | 3.551 | 3.849 | extracted VCO core | CI run, vco_tune |
| Highest frequency, band 15 at VDD − 0.30 V | ≥ 4.08 GHz | 4.285 | 4.144 | 4.422 | extracted VCO core | CI run, vco_tune |
| Smallest adjacent band overlap | ≥ 30 % | 55.6 | 48.7 | 61.1 | extracted VCO core | CI run, vco_tune |
| Largest thin-oxide stress in the VCO, vtune from 0 to VDD | ≤ 1.3 V | 1.228 | 1.157 | 1.287 | extracted VCO core | CI run, vco_tune |
| Integrated jitter, 10 kHz to 20 MHz (stretch 1.2 ps) | ≤ 1.5 ps | 0.317 |  |  | model, estimate from device noise | CI run, model |
| Spur at 125 MHz, 40 / 60 % reference duty, after trim | ≤ −45 dBc | −86.4 / −88.2 | −84.0 / −88.1 | −82.9 / −86.4 | schematic with the corner's VCO gain | CI run, spur |
| Spur at 62.5 MHz, 40 / 60 % reference duty, after trim | ≤ −40 dBc | −67.3 / −72.4 | −62.2 / −62.1 | −73.0 / −73.4 | schematic with the corner's VCO gain | CI run, spur |
| Static phase error, no trim, worst of vc at 0.35, 0.5 and 0.65 VDD | ≤ 50 ps | 13.2 | 16.0 | 17.2 | schematic | CI run, pfd_cp |
| Static phase error, 20 mismatch samples | ≤ 50 ps | 28.0 worst |  |  | schematic | CI run, pfd_cp |
| Closed-loop bandwidth | 1.2 to 2.8 MHz | 2.36 | 2.17 | 2.09 | model with the measured filter | CI run, model |
| Phase margin, worst of the lock point and the window ends | ≥ 50° | 59.3 | 56.6 | 59.6 | model with the measured filter | CI run, model |
| Cold lock with band search and duty trim | ≤ 40 µs | 21.7 | 19.7 | 19.7 | model with the logic's step times | CI run, model |
| Relock after 100 µs standby (stretch 0.5 µs) | ≤ 2 µs | 1.31 | 1.52 | 1.16 | model with the simulated droop | CI run, model |
| Power of the loop with buffer | ≤ 36 mW | 17.26 |  |  | transistors | CI run, loop |
| Phase error at the first comparison | ≥ 1000 ps | 1030 |  |  | transistors | CI run, loop |
| Largest error, last 16 comparisons | ≤ 100 ps | 55.0 |  |  | transistors | CI run, loop |
| Pair-mean drift, last 8 pairs | ≤ 10 ps | 7.18 |  |  | transistors | CI run, loop |
| Model against transistors, phase step | ≤ 20 % | 4.29 % |  |  | model and transistors | CI run, loop |
| Phase error at the first comparison, settling run | ≥ 1000 ps | 1103 | 1119 | 1102 | schematic, behavioural VCO and dividers fitted to the lock search, 10 ps step | CI run, settle |
| Largest error, last 16 comparisons, settling run | ≤ 100 ps | 51.3 | 73.6 | 36.5 | as above | CI run, settle |
| Pair-mean drift, settling run | ≤ 10 ps | 7.17 | 6.43 | 8.44 | as above | CI run, settle |
| Model against the settling run | ≤ 20 % | 2.61 | 3.21 | 3.18 | model and schematic | CI run, settle |
| VCO periods per feedback period, ten cycles | 31.99 to 32.01 | 32.000 | 32.000 | 32.000 | transistors | CI run, cycles |
| Correction sign from early and late edges | 1 | 1 | 1 | 1 | transistors | CI run, cycles |
| Logic cases, failures, unknown outputs after reset | ≥ 6, 0, 0 | 25, 0, 0 |  |  | RTL in Icarus | CI run, logic |
| Routing violations, worst setup and hold slack, slow and fast corners with 5 % derate | 0, ≥ 0 ns, ≥ 0 ns | 0, 0.175 ns, 0.082 ns |  |  | pll_ctrl placed and routed | CI run, flow |

The doubler's in-band gain at 100 kHz against the same loop at 62.5 MHz and N = 64 is 2.55, 2.62 and 2.58 dB at tt, ss and ff (CI run, model; the stretch row reads tt). The logic's placement and routing are described in `doc/flow.md`.

### Project rows and block figures

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| Lock voltage step between adjacent bands, own row ≤ 0.32 V | 0.270 V | 0.278 V | 0.247 V | CI run, vco_tune, extracted VCO core |
| Tuning range margin past 3.92 to 4.08 GHz, the VCO core's own row ≥ 0 | 205.3 MHz | 63.7 MHz | 71.0 MHz | CI run, vco_tune --range, VCO core sign-off, extracted |
| Trim polarity, own row = 1, 40 / 60 % duty | 1 / 1 | 1 / 1 | 1 / 1 | CI run, spur |
| Hold after a lost reference, own row ≤ 8 ns | 4.59 ns | 4.86 ns | 4.42 ns | CI run, ref_loss |
| C1 move after a lost reference, own row ≤ 3 mV | 1.42 mV | 0.86 mV | 2.31 mV | CI run, ref_loss |
| Replica loop phase margin, worst of vc 0.35, 0.5, 0.65 VDD, own row ≥ 60° | 86.8° | 85.2° | 85.8° | CI run, cp_loop |
| Dummy buffer phase margin, same points, own row ≥ 60° | 71.6° | 73.8° | 69.6° | CI run, cp_loop |
| Sink amplifier loop phase margin, same points, own row ≥ 60° | 116.2° | 110.0° | 124.7° | CI run, cp_loop |
| Pump sign at the loop level, own row = 1 | 1 | 1 | 1 | CI run, pump_sign |
| Pump source / sink current, code 2, vc 0.6 V, ideal 50 µA bias, own rows 380 to 420 µA | 400.8 / 400.5 µA | 396.2 / 396.1 µA | 405.8 / 405.1 µA | CI run, cp |
| Pump source-sink match over vc 0.3 V to VDD − 0.3 V, own row ≤ 5 % | 0.42 % | 0.22 % | 0.87 % | CI run, cp |
| Largest deterministic tone of the settled whole transistor loop, own row ≤ −60 dBc | −64.8 dBc at 4.9 MHz, 32 fs deterministic | | | CI run, loop |
| Largest deterministic tone of the settle run, own row ≤ −60 dBc | −72.8 dBc at 10.7 MHz, 13 fs | −70.8 dBc at 8.3 MHz, 16 fs | −70.5 dBc at 4.0 MHz, 17 fs | CI run, settle |
| vbp sampled once a comparison, peak to peak, own rows ≤ 1 mV | 0.25 mV (loop), 0.26 mV (settle) | 0.33 mV (settle) | 0.37 mV (settle) | CI run, loop and settle |
| Band locking 4.0 GHz nearest mid-range | 9 | 13 | 4 | CI run, vco_tune, extracted VCO core |
| VCO gain of that band, three-point slope | 136 MHz/V | 151 MHz/V | 121 MHz/V | CI run, vco_tune, extracted VCO core |
| VCO gain at the loop's lock point, model parabola | 190 MHz/V | 169 MHz/V | 161 MHz/V | CI run, model |
| VCO gain across the vtune window, model parabola | 159 to 200 MHz/V | 155 to 220 MHz/V | 155 to 168 MHz/V | CI run, model |
| VCO core area and wiring capacitance | 39 086 µm², 787.4 fF | | | CI run, VCO core sign-off |
| PFD reset pulse, target 150 to 250 ps | 267 ps | 367 ps | 194 ps | CI run, pfd_cp |
| Pump current at the lock point, code 2, with the bias block | 415 µA | 351 µA | 490 µA | CI run, model |
| Trim step per LSB, mean of both edges | 18.8 ps | 23.7 ps | 14.7 ps | CI run, spur |
| Trim residual at the code the SAR reaches, 40 / 60 % duty | 4.5 / 5.6 ps | 11.4 / 39.7 ps | 5.0 / 7.5 ps | CI run, spur |
| Sampler window W | 105 ps | 117 ps | 89 ps | block bench sampler |
| Window comparator trip points, fraction of VDD | 0.349 / 0.647 | 0.348 / 0.647 | 0.349 / 0.648 | block bench vtune_window |
| realign release after its ref2x edge | 76 ps | 105 ps | 56 ps | block bench realign |
| First fb edge after wake against ref2x, budget ±0.3 ns | | +0.7 to +189.8 ps at code 4, four start phases | −74.1 to +113.9 ps at code 2, four start phases | wake bench, commit 5e4b24d at ss and 12102b0 at ff |
| First fb edge after realign's release from an ideal tank at 0, 90, 180 and 270°, at the code of the logic's search | −182.4 to +5.1 ps at code 3 | −172.8 to +14.7 ps at code 4 | −119.6 to +68.2 ps at code 2 | model bench, `signoff sim` on commit 52ba5bb |
| Pump bias within 5 mV after the hold release at wake | | 56 ns | 32 ns | wake bench, commit 5e4b24d at ss and 12102b0 at ff |
| VCO start after en, 10 % of final amplitude | | 91 ns | 37 ns | wake bench, commit 5e4b24d at ss and 12102b0 at ff |
| First fb edge after a reference return against ref2x, budget ±0.3 ns | +2.1 ps at code 3 |  | +346 ps at code 1 | ref_return bench, commit bb99d6e at tt at the calibrated code and 606fa64 at ff |
| Hold release after the reference returns | 124.1 ns |  | 125.1 ns | ref_return bench, commit bb99d6e at tt and 606fa64 at ff |
| C1 move from a lost reference to the release after its return | -1.38 mV |  | -2.15 mV | ref_return bench, commit bb99d6e at tt and 606fa64 at ff |
| Bias output current, each port | 50.3 µA | 42.6 µA | 59.5 µA | block bench bias |
| Doubler delay (ref2x pulse width) | 1.40 ns | 1.94 ns | 1.03 ns | block bench doubler |
| div2_cml output swing, differential p-p | 1016 mV | 977 mV | 997 mV | block bench div2_cml |
| cml2cmos duty cycle | 50.8 % | 48.8 % | 52.0 % | block bench cml2cmos |
| Output buffer swing into 300 fF, differential p-p | 811 mV | 714 mV | 863 mV | block bench cmlbuf |

The bias, doubler, divider and buffer figures come from block benches run before this release's changes to the bias enable and the VCO varactors, which leave those blocks' circuits unchanged.

### Supply current at tt

| Block | Current | Run |
|---|---|---|
| PFD and pump | 1.01 mA | CI run, pfd_cp |
| div2_cml and cml2cmos | 1.77 and 0.49 mA | block benches div2_cml and cml2cmos |
| div16_tspc | 0.27 mA | block bench div16_tspc |
| cmlbuf | 5.75 mA | block bench cmlbuf |
| bias | 0.32 mA | block bench bias |
| refbuf_trim and doubler | 0.07 and 0.03 mA | block benches refbuf_trim and doubler |
| Whole loop, 17.26 mW at 1.2 V | 14.4 mA | CI run, loop |

## Plots

- `doc/vco_layout.png`: the drawn VCO core, written by `make layout` (`layout/snapshot.py`) from the GDS of commit 4c45a22.
- `doc/tuning_curves.png`: the 16 bands at tt, ss and ff (extracted VCO core, drawn from the tuning tables of vco_tune in the clean-clone CI run of commit 4c45a22, whose tuning figures the CI run repeats).
- `doc/lock_transient.png`: the whole transistor loop at tt with the pump's vbp and replica drain (extracted VCO core, loop bench in the CI run; the run does not save the sink amplifier's bias).
- `doc/phase_noise.png`: output phase noise by source at tt with the integrated jitter (model in the CI run, an estimate from device noise).

## Open items

The rows that are not met yet, and the blocks and checks that are not built yet, are listed with their reasons and best figures in `signoff/pending`.
