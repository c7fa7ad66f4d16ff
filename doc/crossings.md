# Crossing corners

The sign-off corners put slow devices with a hot die, worst-case passives and low supply (ss), and fast devices with a cold die, best-case passives and high supply (ff). The crossings take the combinations that those corners leave out. They were run once, outside CI, with `make -k -j 4 crossings` (`benches/crossings.toml`) in a scratch tree on commit 0a9b29c with the configuration and make target of commit 2019a05, which change no circuit or bench. `signoff sim` prints each bench's figures and judges no row, so the rows' limits are set beside the figures here by reading each printout.

| Corner | Devices | Supply | Temperature | Passives |
|---|---|---|---|---|
| ss_cold | ss | 1.14 V | −40 C | wcs |
| ff_hot_low | ff | 1.14 V | 105 C | bcs |
| ss_bcs | ss | 1.14 V | 105 C | bcs |
| ff_wcs | ff | 1.26 V | −40 C | wcs |

Each block ran its shortest bench: the deck benches of the blocks, `vco_range` (`vco_tune.py --range`, band 0 at 0.30 V and band 15 at VDD − 0.30 V) for the VCO, and divider_release for the release codes. realign_phases ran later at ss_cold and ff_hot_low with `signoff sim` in a scratch copy of commit 97fe8f1, whose sampler deck had `.option rshunt=1e12` added so that its operating point converges at slow and cold (see below). It ran at ss_bcs and ff_wcs with `signoff sim` in a scratch copy of commit 409d580, whose circuits are those of commit b55866c, with the project's decks unchanged (the sampler deck converges at those two corners); it took 1464 s of wall time and 3709 s of CPU at ss_bcs and 871 s and 1975 s at ff_wcs, sharing the machine.

## Figures

The sign-off corners' figures are those of the block bench table of the datasheet.

| Figure (bench) | Limit | tt / ss / ff | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|
| Bias output current (bias) | | 50.3 / 42.6 / 59.5 µA | 43.6 µA | 52.3 µA | 51.7 µA | 48.9 µA |
| Bias wake to 90 % (bias) | | | 98.6 ns | 153.6 ns | 172.6 ns | 70.7 ns |
| Trim step per LSB (refbuf_trim) | | 19.0 / 23.8 / 14.9 ps | 25.7 ps, see below | 15.1 ps | 16.2 ps | 21.7 ps |
| Trim step per LSB, bank of commit 608a733 (refbuf_trim) | 10 to 25 ps (block table) | 19.3 / 24.2 / 15.1 ps | **26.2 ps**, see below | 15.2 ps | 16.6 ps | 21.9 ps |
| Doubler delay (doubler) | | 1.40 / 1.94 / 1.03 ns | 1.83 ns | 1.25 ns | 1.61 ns | 1.28 ns |
| PFD reset pulse, design target 150 to 250 ps (pfd) | | 282 / 386 / 203 ps | 382 ps | 246 ps | 383 ps | 207 ps |
| Pump source, sink current, code 2 (cp) | 380 to 420 µA | 400.8 / 396.2 / 405.8 µA | 395.4, 395.4 | 405.0, 404.3 | 396.0, 395.8 | 406.0, 405.3 |
| Pump source-sink mismatch (cp) | ≤ 5 % | 0.42 / 0.22 / 0.87 % | 0.04 | 1.07 | 0.22 | 0.87 |
| Replica, dummy, sink loop margin (cp_loop) | ≥ 60° each | 86.8, 71.6, 116.2 at tt | 95.0, 81.0, 120.6 | 77.6, 70.0, 108.4 | 76.1, 73.6, 102.2 | 99.8, 77.8, 141.1 |
| Filter total capacitance (lpf) | | 138.6 / 152.4 / 124.9 pF | 152.3 pF | 124.9 pF | 124.9 pF | 152.4 pF |
| div2_cml divides, output swing (div2_cml) | | 1101 / 1055 / 1089 mV | yes, 965 mV | yes, 959 mV | yes, 751 mV | yes, 1259 mV |
| cml2cmos duty (cml2cmos) | | 49.6 / 47.2 / 51.1 % | 48.2 % | 48.0 % | 45.5 % | 50.0 % |
| div16_tspc clock to fb, ratio (div16_tspc) | | 202 / 282 / 153 ps | 277 ps, 16 | 189 ps, 16 | 282 ps, 16 | 153 ps, 16 |
| Output buffer swing into 300 fF (cmlbuf) | | 810 / 714 / 863 mV | 823 mV | 692 mV | 645 mV | 926 mV |
| Output buffer current in standby (cmlbuf) | | | 0.0006 µA | 23.7 µA | 1.9 µA | 0.04 µA |
| Window trip points, fraction of VDD (vtune_window) | | 0.349 / 0.647 | 0.349 / 0.648 | 0.349 / 0.647 | 0.348 / 0.646 | 0.350 / 0.648 |
| Sampler window W (sampler) | | 104.7 / 117.2 / 89.1 ps | 120.3 ps, see below | not finished | 76.6 ps | 126.6 ps |
| realign release after its ref2x edge (realign) | | 78.5 / 109.0 / 58.2 ps | 104.5 ps | 73.5 ps | 109.0 ps | 58.2 ps |
| Band 0 at 0.30 V, band 15 at VDD − 0.30 V (vco_range) | ≤ 3.92, ≥ 4.08 GHz | 3.688, 4.273 at tt | 3.5515, 4.1414 | 3.8407, 4.4070 | 3.8681, 4.4410 | 3.5266, 4.1160 |
| Release step error, codes 0 to 7 (divider_release) | ≤ 20 ps | 4.6 / 6.5 / 3.7 ps | 0.9 ps, see below | 12.9 ps | **516.2 ps**, see below | 6.2 ps |
| Release margin (realign_phases) | ≥ 90° | 83.0 / 120.9 / 40.8° | **70.3°** | **40.8°** | **0°**, see below | **25.3°** |
| Realignment error at the calibrated code (realign_phases) | ≤ 300 ps | 133.0 / 635.7 / 201.3 ps | **589.7 ps** at code 7 | **388.6 ps** at code 3 | **382.7 ps** at code 6 | 225.6 ps at code 4 |
| Relock from the worst first errors (realign_phases) | ≤ 2 µs | 1.128 / 1.976 / 1.216 µs | failed, see below | 1.552 µs | 1.536 µs | 1.288 µs |

## What the crossings found

- **Release at slow and cold.** At ss_cold every release code brings the first fb edge late at every tank phase of the sweep, so the logic's calibration takes the last code, 7, and the error there runs from +371.2 to +589.7 ps over the phase against ±300 ps. This is the design review's J5: the dividers' latency from the release is longest at slow and cold, and the eight codes span 1.75 ns, too little to centre it. The bench then stopped in its relock block runs, where the VCO deck at band 8 and 0.57 V failed its operating point ("timestep too small"), so relock was not read at ss_cold. Before the code sweep the bench read the runt window at 233.4 to 288.3° of added retime delay and a release margin of 70.3°, against at least 90°. The release redesign of J2 must widen the codes or shorten the latency.
- **Release at fast and hot with low supply.** At ff_hot_low the runt window lies at 42.2 to 59.1° of added retime delay, the release margin reads 40.8° as at ff, and the calibrated code 3 leaves first errors from −107.4 to +388.6 ps over the tank phase, past ±300 ps. Relock from those errors reads 1.552 µs, inside 2 µs.
- **Release with ss devices and bcs passives.** At ss_bcs the delay sweep of realign_phases classed 27 of its 35 points, from 0 to 354.4° of added retime delay, as inside a runt window, so the release margin reads 0°. Its first fb edges, read again from the run's records with the bench's own delay_point, show why. Besides a window where the edge comes two to four VCO cycles late, from 336.1 to 350.2° (points at 233.4 to 243.2 ps of added delay), the sweep has one where it comes two VCO cycles early, from 71.7 to 132.2° (49.8 to 91.8 ps). The bench's rule places a window where a point is later than its neighbour by more than a cycle and then widens it over every neighbour within 100 ps, so beside an early window it grows over the steady stretch of the sweep. By the bench's convention, with both windows placed by hand, the margin is 8.4° (to the point at 351.6°), still far below 90°. An early window is a failure of the release that the rule was not written for; it is listed in `signoff/pending` (crossings). This is the corner where div2_cml's swing falls to 751 mV and divider_release's odd codes come a VCO cycle late (below). The code search scored codes 3 to 5 early (+11, +11, +13) and code 6 late (−13), so it took code 6, whose first errors run from −382.7 to −164.0 ps over the tank phase, past ±300 ps. Relock from those errors reads 1.304 µs from the latest and 1.536 µs from the earliest, inside 2 µs.
- **Release with ff devices and wcs passives.** At ff_wcs the runt window is narrow, 331.9 to 333.3° of added retime delay, and the retimed release sits 25.3° from it, against at least 90°. The search took code 4 (code 3 scored +8, code 4 −8), whose first errors run from −225.6 to −6.9 ps, inside ±300 ps. Relock reads 0.288 µs from the latest error and 1.288 µs from the earliest.
- **Release codes at ss_bcs.** divider_release reads a step error of 516.2 ps: the odd codes come 266 ps later than the even code below them, where they should come 250 ps earlier (code 0 to 7: 9.0065, 9.2723, 8.5065, 8.7725, 8.0066, 8.2726, 7.5066, 7.7728 ns to the first fb edge), so rel0, the bit that div2_cml takes, moves the first edge about one VCO cycle later where it should move it one cycle earlier. The block bench runs div2_cml, cml2cmos and div16_tspc from an ideal tank, and at this corner div2_cml's swing falls to 751 mV. This is a miss of the release_step row at a crossing, and it lies in the release that the design review's J2 redesign replaces; it is listed in `signoff/pending` (crossings).
- **divider_release at ss_cold** stopped with "1 fb edges after the release, two are needed": its record ended before the second fb edge at slow and cold, where the dividers' latency from the release is longest (J5). The bench now allows 10.8 ns from the release to the first edge, in place of 9.6 ns, and records one fb period and 0.4 ns beyond that. Run again at ss_cold with `signoff sim` of that bench in a scratch copy of commit 97fe8f1 with the longer record, the codes reach their first fb edge 10.005 to 8.260 ns after the release in steps of 249.1 to 249.7 ps, so the step error is 0.9 ps. The bench still stops, because the first fb period reads 7.9934 to 7.9971 ns, 2.9 to 6.6 ps short of 8 ns, against its 5 ps tolerance at codes 5 to 7. The first edge after the release therefore comes up to 6.6 ps late against the steady fb train at slow and cold, which is small against the ±300 ps realignment budget. This is listed in `signoff/pending` (crossings).
- **refbuf_trim after the trim bank's change.** The bench ran again at the four crossings with `signoff sim` in a scratch copy whose refbuf_trim equals that of commit 608a733, whose off capacitors are shorted to the ramp node (failure note "The trim bank's off capacitors floated"). Its smaller range reads 1.90, 2.03 and 2.74 ns at ff_hot_low, ss_bcs and ff_wcs, and its sign offset 0.2 to 0.4 ps. At ss_cold code 255 is swallowed as before, and the step reads 26.2 ps, past the block table's 25 ps, from codes 4 and 132; code 127 moves the rising edge 3.75 ns and the falling edge 3.20 ns. The sampler deck, run again at ss_cold on that bank in the same copy, failed its operating point 23 times in its window search, as on the earlier bank, and was stopped by hand. The other benches at the crossings ran on the earlier bank.
- **refbuf_trim at ss_cold**: two measures of the trimmed reference's edges at the largest code failed (out of interval), so mean_shift_ps reads 3e12. The trim step (25.7 ps) and the ranges (3.58 ns rising, 3.09 ns falling) come from the codes that were measured. Read from the run's printout, code 255 delays the rising edge by about 3.6 ns and advances the falling edge by about 3.1 ns, so the bench's 50 % reference keeps about 1.3 ns of its 8 ns high time, and at slow and cold the buffer's edges swallow that pulse. The largest code is beyond what any reference inside the specification's duty range needs (about ±0.8 ns at 40 and 60 %), so the block was not judged at that code. The bench has not been changed for it.
- **Sampler at ss_cold**: the first run of the sampler deck failed at its operating point ("timestep too small" at node ref_t, after gmin and source stepping failed), so its window search has no valid start there. The same deck with `.option rshunt=1e12` added, in a scratch copy of commit 97fe8f1 run once by hand at ss_cold, passes the operating point and reads W = 120.3 ps (92.2 ps early, 148.4 ps late), with every early, late and in-window decision right and dn_late reacting to a missed edge. The deck in the project is unchanged, so this corner's figure comes from that copy. At ff_hot_low the search had not finished. At ss_bcs W is 76.6 ps, below the about 100 ps of static error and trim residual that the block table asks W to exceed; at ff_wcs it is 126.6 ps.
- **PFD reset pulse**: 382 and 383 ps at ss_cold and ss_bcs, like ss, past its design target (`signoff/pending`, pfd_reset_pulse).
- **Output buffer in standby at ff_hot_low** draws 23.7 µA against under 2 µA at the other corners run, the leakage of fast devices when hot. No row bounds the standby current.
- The tuning range, the pump currents and match, the three amplifier loops' margins, the window comparators, div16_tspc and div2_cml's division hold at every crossing run.

