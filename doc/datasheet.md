# kalsampleclock datasheet

kalsampleclock is a 4.0 GHz integer-N charge-pump PLL for an ADC sampling clock on IHP SG13G2 at 1.2 V. A 62.5 MHz reference is doubled to a 125 MHz comparison rate, and the loop divides by 32. Every figure below names the run that made it and whether it comes from the schematic, the model or an extracted layout. No block is drawn yet, so no figure is extracted, and the model is not built yet. The corners are tt (1.2 V, 27 C), ss (1.14 V, 105 C, slow devices, worst-case resistors and capacitors) and ff (1.26 V, -40 C, fast devices, best-case resistors and capacitors).

## Operating conditions

| Parameter | Value |
|---|---|
| Supply | 1.14 to 1.26 V |
| Temperature | -40 to 105 C |
| Reference | 62.5 MHz, CMOS levels |
| Comparison frequency | 125 MHz (doubled reference) |
| Output | 4.0 GHz differential CML into 300 fF a side |
| Divide ratio | 32 (CML divide-by-2, TSPC divide-by-16) |

## Loop

| Parameter | Value |
|---|---|
| Pump current | 400 µA at code 2, scaled by 0.5, 0.75, 1 and 1.5 |
| R1, C1 | 4.0 kΩ (rppd and the hold switch), 130 pF cap_cmim |
| C2 | 5 pF cap_cmim |
| R3, C3 | 1.5 kΩ rppd, 2 pF cap_cmim |

The filter stays at the values of the plan. The VCO gain that the tuning bench measures at the lock band is within the range the plan assumed, as the results below show.

## Results

Runs are named as follows. "Sign-off" is the full run `signoff run signoff/kalsampleclock.toml` of this tree, which CI repeats. "Block bench X" is `signoff sim signoff/kalsampleclock.toml X --corner C`, run once at each corner while the block was designed. All figures are schematic.

### Specification rows

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Lowest frequency, band 0 at vtune 0.30 V | ≤ 3.92 GHz | 3.663 | 3.518 | 3.821 | sign-off, vco_tune |
| Highest frequency, band 15 at VDD − 0.30 V | ≥ 4.08 GHz | 4.295 | 4.143 | 4.433 | sign-off, vco_tune |
| Smallest adjacent band overlap | ≥ 30 % | 57.5 | 50.6 | 62.1 | sign-off, vco_tune |
| Largest thin-oxide stress in the VCO | ≤ 1.3 V | 1.214 | 1.149 | 1.280 | sign-off, vco_tune |
| Static phase error, no trim | ≤ 50 ps | 24.6 | 23.6 | 16.8 | sign-off, pfd_cp |
| Static phase error, 20 mismatch samples | ≤ 50 ps | 36.6 worst, 8.9 best | | | sign-off, pfd_cp |
| VCO periods per feedback period | 31.99 to 32.01 | 32.000 | 32.000 | 32.000 | sign-off, cycles |
| Correction sign from early and late edges | 1 | 1 | 1 | 1 | sign-off, cycles |
| Phase error at the first comparison | ≥ 1000 ps | 1492 | | | sign-off, loop |
| Power of the loop with buffer | ≤ 36 mW | 16.9 | | | sign-off, loop |
| Largest error, last 16 comparisons | ≤ 100 ps | 89.9, open in CI | | | `make loop` (loop_full), 1.64 µs |
| Pair-mean drift, last 8 pairs | ≤ 10 ps | 4.5, open in CI | | | `make loop` (loop_full), 1.64 µs |

### Project rows and block figures

| Figure | tt | ss | ff | Run |
|---|---|---|---|---|
| Lock voltage step between adjacent bands, own row ≤ 0.32 V | 0.248 V | 0.269 V | 0.232 V | sign-off, vco_tune |
| Band locking 4.0 GHz nearest mid-range | 9 | 13 | 5 | sign-off, vco_tune |
| VCO gain of that band, three-point slope | 151 MHz/V | 163 MHz/V | 135 MHz/V | sign-off, vco_tune |
| PFD reset pulse, target 150 to 250 ps | 264 ps | 363 ps | 191 ps | sign-off, pfd_cp |
| Pump current at vc = 0.6 V, code 2 | 393 µA | 361 µA | 431 µA | block bench cp |
| Pump up/down mismatch, worst of 0.30, 0.60, VDD − 0.30 V | 0.48 % | 0.29 % | 0.94 % | block bench cp |
| Bias output current, each port | 50.3 µA | 42.6 µA | 59.5 µA | block bench bias |
| Trim step, per edge per LSB | 19.0 ps | 23.8 ps | 14.9 ps | block bench refbuf_trim |
| Trim range, rising edge | 2.29 ns | 2.83 ns | 1.81 ns | block bench refbuf_trim |
| Doubler delay (ref2x pulse width) | 1.40 ns | 1.94 ns | 1.03 ns | block bench doubler |
| div2_cml output swing, differential p-p | 1016 mV | 977 mV | 997 mV | block bench div2_cml |
| cml2cmos duty cycle | 50.8 % | 48.8 % | 52.0 % | block bench cml2cmos |
| div16_tspc ratio, first fb edge after release | 16, clk edge 16 | 16, clk edge 16 | 16, clk edge 16 | block bench div16_tspc |
| Output buffer swing into 300 fF, differential p-p | 811 mV | 714 mV | 863 mV | block bench cmlbuf |

### Supply current at tt

| Block | Current | Run |
|---|---|---|
| VCO | 4.24 mA | block run of vco_tune before its loads were added |
| div2_cml and cml2cmos | 1.77 and 0.49 mA | block benches div2_cml and cml2cmos |
| div16_tspc | 0.27 mA | block bench div16_tspc |
| cmlbuf | 5.75 mA | block bench cmlbuf |
| PFD and pump | 0.91 mA | sign-off, pfd_cp |
| bias | 0.32 mA | block bench bias |
| refbuf_trim and doubler | 0.07 and 0.03 mA | block benches refbuf_trim and doubler |
| Whole loop, 16.9 mW at 1.2 V | 14.1 mA | sign-off, loop |

## Open items

The rows that are not met yet, and the blocks and checks that are not built yet, are listed with their reasons in `signoff/pending`.
