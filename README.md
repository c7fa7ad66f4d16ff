# kalsampleclock

kalsampleclock is a 4.0 GHz integer-N charge-pump PLL for the sampling clock of a high-speed ADC, on IHP SG13G2 at 1.2 V. A 62.5 MHz reference is trimmed for duty cycle and doubled to a 125 MHz comparison rate by a delay-and-XOR doubler, so the loop divides by N = 32 (a CML divide-by-2 and a TSPC divide-by-16). Halving N lowers the N-scaled in-band noise of detector, pump and filter by 6 dB, and the doubled comparison rate costs about 3 dB of pump noise. A tri-state PFD of custom TSPC flops drives a current-steering pump into a passive third-order filter, which tunes an NMOS cross-coupled LC VCO with a 4-bit cap bank. The output leaves through a CML buffer. In standby the filter capacitor is isolated and the VCO and dividers power down, so the codes and the tuning voltage survive for a fast relock.

```
ref_in 62.5M ─► refbuf_trim ─► doubler ─► ref2x 125M ─► pfd ─► cp ─► lpf ─► vtune ─► vco 4.0G ─► cmlbuf ─► clk_out
                   ▲ duty[7:0]                          ▲ fb                         │ band[3:0]
                   │                                    └── div16_tspc ◄── cml2cmos ◄── div2_cml
   bias: currents proportional to VDD/R for cp, vco and the CML stages; vpreset and the window thresholds
```

The blocks, their ports and their connections are listed in `doc/blocks.md`, and the top level is `analog/pll.sp`. Each block is one hand-written SPICE subcircuit in `analog/` with its own testbench in `benches/`.

## Results

All figures are from the schematic (no block is drawn yet). "CI run" is `signoff run signoff/kalsampleclock.toml`, as `make test` runs it, and the bench named in each row made the figure. The corners are tt (1.2 V, 27 C), ss (1.14 V, 105 C) and ff (1.26 V, -40 C).

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| tune_low | ≤ 3.92 GHz | 3.663 | 3.518 | 3.821 | CI run, vco_tune |
| tune_high | ≥ 4.08 GHz | 4.295 | 4.143 | 4.433 | CI run, vco_tune |
| band_overlap | ≥ 30 % | 57.5 | 50.6 | 62.1 | CI run, vco_tune |
| vco_stress | ≤ 1.3 V | 1.214 | 1.149 | 1.280 | CI run, vco_tune |
| band_lock_step (own row) | ≤ 0.32 V | 0.248 | 0.269 | 0.232 | CI run, vco_tune |
| static_phase_error | ≤ 50 ps | 24.6 | 23.6 | 16.8 | CI run, pfd_cp |
| static_phase_error_mismatch | ≤ 50 ps, 20 samples | 36.6 worst | | | CI run, pfd_cp |
| cycles_count | 31.99 to 32.01 | 32.000 | 32.000 | 32.000 | CI run, cycles |
| cycles_sign | 1 | 1 | 1 | 1 | CI run, cycles |
| lock_typical_start | ≥ 1000 ps | 1492 | | | CI run, loop |
| power | ≤ 36 mW | 16.9 | | | CI run, loop |
| lock_typical_final | ≤ 100 ps | 1001 (open) | | | CI run, loop, first 200 ns only |
| lock_typical_held | ≤ 10 ps | 918 (open) | | | CI run, loop, first 200 ns only |

The VCO gain at the band that locks 4.0 GHz nearest mid-range is 151, 163 and 135 MHz/V at tt, ss and ff (three-point slope, CI run, vco_tune), inside the 120 to 190 MHz/V that the filter was designed for, so the filter keeps the planned values. The local slope at the loop's own lock point is 173 MHz/V at tt (CI run, loop, 10 ps step).

The whole transistor loop needs about 1.5 µs to settle from a 1.3 ns phase error. That takes about 1.2 h of CPU (4358 s for the settled run below), well over the 30 minutes a CI bench may take. CI therefore runs its first 200 ns, which shows the start error and the power, and the final-error and drift rows stay open in `signoff/pending`. The settled run is `make loop` (bench loop_full, 1.64 µs after the first comparison, 10 ps largest step, 4358 s of CPU for its main run). It started 1492 ps late (fb behind ref2x) and ended with 89.9 ps as the largest error over the last 16 comparisons and 4.5 ps of pair-mean drift over the last 8 pairs, at 16.9 mW. Those figures meet lock_typical_final and lock_typical_held, but they come from this run outside CI, so the rows stay open. Its lock transient is `doc/lock_transient.png` (schematic, tt). The remaining error alternates between 0 and -87 ps on the comparisons of rising and falling reference edges, because the untrimmed reference path has a duty error at code 0. The pair means still creep by about 0.6 ps a pair on the tail of the filter zero.

The tuning curves at tt are in `doc/tuning_curves.png` (`make plots`, schematic).

The same loop with a behavioural oscillator and divider (a quadrature oscillator at the feedback rate with 150 MHz/V, every other block as transistors) starts 1303 ps late, ends with 89 ps largest error over the last 16 comparisons and 6.4 ps of pair-mean drift after 1.6 µs (`signoff sim signoff/kalsampleclock.toml loop_behavioural --corner tt`, model oscillator, schematic elsewhere). The remaining error alternates between the comparisons of rising and falling reference edges, because the untrimmed reference path has a duty error of about 90 ps at code 0.

Everything else the specification asks for (the model, the spur bench, the settle bench at every corner, the logic and its flow, the sampler, the window comparators, realign and the drawn VCO core) is listed in `signoff/pending`.

## Benches and run time

Each bench writes its own decks and runs ngspice with one thread a run, in a fixed pool of at most four workers, one folder a run. The wall times below are from a whole `signoff run` at `-j 6` on 8 cores, while the settled loop ran beside it. The spec check took 29 min and the fault 9 min.

| Bench | What it runs | Wall time a corner |
|---|---|---|
| vco_tune | 16 bands at vtune 0.30 V, VDD/2 and VDD - 0.30 V, 6 ns each, with the divider, converter, output buffer and bias as loads, 4 ps step | 4 min |
| pfd_cp | PFD and pump with vc held at VDD/2, secant search of the input offset for zero net charge, then 20 mismatch samples at tt | 6 min, and 222 s a sample |
| cycles | band and lock voltage from oscillator runs, a timing run, then ten comparison cycles started 300 ps early and 300 ps late, 10 ps step | 7 to 8 min |
| loop | the same start, then the whole loop from 1.3 ns late for 200 ns, 10 ps step | 13 min, tt only |
| fault | cycles_sign with the pump inputs swapped, at every corner | 9 min for all three |

The loop and cycles benches run the loop at a 10 ps largest step (about 25 points a VCO cycle). At that step the trapezoidal rule lowers the simulated VCO frequency by about 0.5 %, so they find their band and lock voltage with oscillator runs at the same step. The tuning figures come from vco_tune at 4 ps.

## Commands

The main job runs the whole transistor loop at typical from a preset band and vtune with a phase error, until it has settled, and draws its lock transient into `doc/lock_transient.png`:

    make loop

The tests run the unit tests of the measurement code, then the whole sign-off, then print the open items:

    make test

One bench at one corner, while designing: `make bench BENCH=vco_tune CORNER=ss`. `make plots` redraws the tuning curves.

## Tools

The project needs ngspice 45, the IHP SG13G2 kit under `$PDK_ROOT`, Python 3 with NumPy, SciPy, matplotlib and pytest (installed into `build/venv` by the Makefile), and the sign-off command `signoff`. Sign-off holds every figure to the specification's limits at the typical, slow and fast corners. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which CI prints.
