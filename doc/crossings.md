# Crossing corners

The sign-off corners put slow devices with a hot die, worst-case passives and low supply (ss), and fast devices with a cold die, best-case passives and high supply (ff). The crossings take the combinations that those corners leave out. They were run once, outside CI, with `make -k -j 4 crossings` (`benches/crossings.toml`) in a scratch tree on commit 0a9b29c with the configuration and make target of commit 2019a05, which change no circuit or bench. `signoff sim` prints each bench's figures and judges no row, so the rows' limits are set beside the figures here by reading each printout.

| Corner | Devices | Supply | Temperature | Passives |
|---|---|---|---|---|
| ss_cold | ss | 1.14 V | −40 C | wcs |
| ff_hot_low | ff | 1.14 V | 105 C | bcs |
| ss_bcs | ss | 1.14 V | 105 C | bcs |
| ff_wcs | ff | 1.26 V | −40 C | wcs |

Each block ran its shortest bench: the deck benches of the blocks, `vco_range` (`vco_tune.py --range`, band 0 at 0.30 V and band 15 at VDD − 0.30 V) for the VCO, and divider_release for the release codes. realign_phases ran later at ss_cold and ff_hot_low with `signoff sim` in a scratch copy of commit 97fe8f1, whose sampler deck had `.option rshunt=1e12` added so that its operating point converges at slow and cold (see below). It ran at ss_bcs and ff_wcs with `signoff sim` in a scratch copy of commit 409d580, whose circuits are those of commit b55866c, with the project's decks unchanged (the sampler deck converges at those two corners); it took 1464 s of wall time and 3709 s of CPU at ss_bcs and 871 s and 1975 s at ff_wcs, sharing the machine.

The PFD, the trim bank and the sampler changed after that run, and each changed block's bench ran again at every crossing with `signoff sim`. The model bench, which had stopped at ss_cold, and vco_range ran at every crossing too. The Run column names the commit that each row's figures were read on.

The benches that run the PFD, the pump and the trimmed reference beside the other blocks (pfd_cp, pump_sign, spur, cycles and the whole transistor loop) ran once at every crossing with `signoff sim benches/crossings.toml pfd_cp pump_sign spur cycles loop --corner CORNER -j 2` on commit a87f2a4, a corner a job. At ss_cold the loop bench's first deck of the whole pll subcircuit had no operating point (below), so those five benches ran there in a scratch copy of the same commit whose deck writer adds `.option rshunt=1e12` to every pll deck. `make crossings` now runs them with the block benches. Not run at the crossings: the cmlbuf bench's output duty, the wake bench, and realign_phases and divider_release on the circuits of this table.

## Figures

The sign-off corners' figures are those of the block bench table of the datasheet.

| Figure (bench) | Limit | tt / ss / ff | ss_cold | ff_hot_low | ss_bcs | ff_wcs | Run |
|---|---|---|---|---|---|---|---|
| Bias output current (bias) | | 50.3 / 42.6 / 59.5 µA | 43.6 µA | 52.3 µA | 51.7 µA | 48.9 µA | 0a9b29c |
| Bias wake to 90 % (bias) | | | 98.6 ns | 153.6 ns | 172.6 ns | 70.7 ns | 0a9b29c |
| Trim step per LSB (refbuf_trim) | 10 to 25 ps (block table) | 19.27 / 23.35 / 15.56 ps | 22.72 ps | 16.23 ps | 15.73 ps | 22.94 ps | f898cfc |
| Trim smaller range (refbuf_trim) | | 2.38 / 2.83 / 1.95 ns | 2.75 ns | 2.01 ns | 1.91 ns | 2.85 ns | f898cfc |
| Trim sign offset (refbuf_trim) | | 0.67 / 1.16 / 0.50 ps | 1.12 ps | 0.60 ps | 0.85 ps | 0.71 ps | f898cfc |
| Doubler delay (doubler) | | 1.40 / 1.94 / 1.03 ns | 1.83 ns | 1.25 ns | 1.61 ns | 1.28 ns | 0a9b29c |
| PFD reset pulse (pfd) | 150 to 250 ps (design target) | 198.3 / 236.4 / 163.6 ps | 243.0 ps | 167.5 ps | 208.1 ps | 186.7 ps | 079ddb3 |
| Pump source, sink current, code 2 (cp) | 380 to 420 µA | 400.8 / 396.2 / 405.8 µA | 395.4, 395.4 | 405.0, 404.3 | 396.0, 395.8 | 406.0, 405.3 | 0a9b29c |
| Pump source-sink mismatch (cp) | ≤ 5 % | 0.42 / 0.22 / 0.87 % | 0.04 | 1.07 | 0.22 | 0.87 | 0a9b29c |
| Replica, dummy, sink loop margin (cp_loop) | ≥ 60° each | 86.8, 71.6, 116.2 at tt | 95.0, 81.0, 120.6 | 77.6, 70.0, 108.4 | 76.1, 73.6, 102.2 | 99.8, 77.8, 141.1 | 0a9b29c |
| Filter total capacitance (lpf) | | 138.6 / 152.4 / 124.9 pF | 152.3 pF | 124.9 pF | 124.9 pF | 152.4 pF | 0a9b29c |
| div2_cml divides, output swing (div2_cml) | | 1101 / 1055 / 1089 mV | yes, 965 mV | yes, 959 mV | yes, 751 mV | yes, 1259 mV | 0a9b29c |
| cml2cmos duty (cml2cmos) | | 49.6 / 47.2 / 51.1 % | 48.2 % | 48.0 % | 45.5 % | 50.0 % | 0a9b29c |
| div16_tspc clock to fb, ratio (div16_tspc) | | 202 / 282 / 153 ps | 277 ps, 16 | 189 ps, 16 | 282 ps, 16 | 153 ps, 16 | 0a9b29c |
| Output buffer swing into 300 fF (cmlbuf) | | 810 / 714 / 863 mV | 823 mV | 692 mV | 645 mV | 926 mV | 0a9b29c |
| Output buffer current in standby (cmlbuf) | | | 0.0006 µA | 23.7 µA | 1.9 µA | 0.04 µA | 0a9b29c |
| Window trip points, fraction of VDD (vtune_window) | | 0.349 / 0.647 | 0.349 / 0.648 | 0.349 / 0.647 | 0.348 / 0.646 | 0.350 / 0.648 | 0a9b29c |
| Sampler window W (sampler) | above about 100 ps (block table) | 143.0 / 165.2 / 118.4 ps | 168.8 ps | 120.7 ps | 111.3 ps | 165.2 ps | d31d8cd |
| realign release after its ref2x edge (realign) | | 78.5 / 109.0 / 58.2 ps | 104.5 ps | 73.5 ps | 109.0 ps | 58.2 ps | 0a9b29c |
| Band 0 at 0.30 V, band 15 at VDD − 0.30 V (vco_range) | ≤ 3.92, ≥ 4.08 GHz | 3.6880, 4.2732 / 3.5425, 4.1314 / 3.8402, 4.4098 GHz | 3.5515, 4.1414 | 3.8407, 4.4070 | 3.8681, 4.4410 | 3.5266, 4.1160 | 97602fd |
| Tuning margin, bottom and top (vco_range) | > 0 | 232.0, 193.2 / 377.5, 51.4 / 79.8, 329.8 MHz | 368.5, 61.4 | 79.3, 327.0 | **51.9**, 361.0 | 393.4, **36.0** | 97602fd |
| VCO gain, window's lowest / lock point / highest (model) | | 103.0 / 184.5 / 185.9, 94.4 / 200.1 / 205.7, 98.9 / 160.9 / 164.2 MHz/V | 73.9 / 114.3 / 212.9 | 128.4 / 167.6 / 174.2 | 85.1 / 156.0 / 169.4 | 118.9 / 194.2 / 204.5 | fa8b88e |
| Bandwidth at the lock point (model) | 1.2 to 2.8 MHz | 2.32 / 2.44 / 2.10 MHz | 1.60 | 2.06 | 2.00 | 2.55 | fa8b88e |
| Bandwidth at the window's lowest and highest gain (model) | 1.2 to 2.8 MHz | 1.29, 2.34 / **1.13**, 2.51 / 1.33, 2.15 MHz | **1.03**, **3.00** | 1.58, 2.14 | **1.13**, 2.18 | 1.53, 2.69 | fa8b88e |
| Least phase margin over the window (model) | ≥ 50° | 59.1 / 58.1 / 56.9° | 55.2° | 59.1° | 56.8° | 58.0° | fa8b88e |
| Static phase error, nominal / worst of 20 mismatch samples (pfd_cp) | ≤ 50 ps each | 10.6 / 7.4 / 6.6 ps nominal, 23.5 ps worst at tt | 6.8 / 17.4 ps | 6.5 / 16.6 ps | 4.3 / 18.5 ps | 11.2 / 27.2 ps | a87f2a4 |
| PFD reset pulse with the pump's load (pfd_cp) | | 184.3 / 222.1 / 156.9 ps | 233.8 ps | 156.1 ps | 195.5 ps | 178.9 ps | a87f2a4 |
| Spur at 125 MHz, 40 / 60 % duty (spur) | ≤ −45 dBc | −84.1 / −93.7, −89.1 / −92.3, −84.2 / −94.9 dBc | −84.1 / −93.1 | −84.2 / −93.3 | −90.3 / −89.3 | −86.2 / −87.5 | a87f2a4 |
| Spur at 62.5 MHz, 40 / 60 % duty (spur) | ≤ −40 dBc | −73.8 / −75.1, −92.7 / −66.3, −82.2 / −66.1 dBc | −61.7 / −76.3 | −70.1 / −69.0 | −81.5 / −72.5 | −85.1 / −84.1 | a87f2a4 |
| Trim residual after the SAR, 40 / 60 % duty, and trim sign (spur) | sign 1 | | 47.3 / 9.5 ps, 1 | 13.9 / 17.1 ps, 1 | 3.8 / 10.6 ps, 1 | 1.6 / 4.4 ps, 1 | a87f2a4 |
| Pump sign through the pll (pump_sign) | 1 | 1 / 1 / 1 | 1 | 1 | 1 | 1 | a87f2a4 |
| Ten cycles early and late: divide ratio, sign (cycles) | 32, 1 | 32, 1 at each | 32, 1 | 32, 1 | 32, 1 | 32, 1 | a87f2a4 |
| Lock from 1.03 ns late: final error, held drift (loop) | ≤ 100 ps, ≤ 10 ps | 49.3, 8.43 ps at tt | 50.8, 5.32 ps | 30.7, 5.40 ps | 40.5, 5.45 ps | 51.2, 5.05 ps | a87f2a4 |
| Power in lock (loop) | ≤ 36 mW | 20.58 mW at tt | 16.05 mW | 20.27 mW | 18.69 mW | 22.28 mW | a87f2a4 |
| Largest tone on the fb edges, its offset (loop) | ≤ −60 dBc | −71.47 dBc at tt | **−49.65 dBc**, 4.88 MHz | −64.37 dBc, 5.00 MHz | −77.06 dBc, 9.89 MHz | −64.63 dBc, 8.30 MHz | a87f2a4 |
| Pump bias ripple in lock (loop) | ≤ 1 mV | 0.206 mV at tt | 0.090 mV | 0.312 mV | 0.299 mV | 0.249 mV | a87f2a4 |
| Step response against the model (loop) | ≤ 20 % | 7.30 % at tt | 6.22 % | 1.16 % | 3.44 % | 2.73 % | a87f2a4 |
| Release step error, codes 0 to 7 (divider_release) | ≤ 20 ps | 4.6 / 6.5 / 3.7 ps | 0.9 ps, first period short, see below | 12.9 ps | **516.2 ps**, see below | 6.2 ps | 97fe8f1, 0a9b29c |
| Release margin (realign_phases) | ≥ 90° | 83.0 / 120.9 / 40.8° | **70.3°** | **40.8°** | **0°**, see below | **25.3°** | 97fe8f1, 409d580 |
| Realignment error at the calibrated code (realign_phases) | ≤ 300 ps | 133.0 / 635.7 / 201.3 ps | **589.7 ps** at code 7 | **388.6 ps** at code 3 | **382.7 ps** at code 6 | 225.6 ps at code 4 | 97fe8f1, 409d580 |
| Relock from the worst first errors (realign_phases) | ≤ 2 µs | 1.128 / 1.976 / 1.216 µs | **2.456 µs**, see below | 1.552 µs | 1.536 µs | 1.288 µs | 97fe8f1, 409d580, fa8b88e |

The tt, ss and ff figures of rows whose run is older than the last circuit change are those of the datasheet's block bench table. The release rows at the crossings were read on the circuits before the PFD, trim bank and sampler changes of this table and have not been read again; the release redesign will read them anew. The figures of the old PFD (282 / 386 / 203 ps, and 382, 246, 383 and 207 ps at the crossings), of the trim bank of commit 608a733 (26.2 ps at ss_cold) and of the old sampler (76.6 ps at ss_bcs) are kept in the failure notes that explain each change.

## What the crossings found

- **Release at slow and cold.** At ss_cold every release code brings the first fb edge late at every tank phase of the sweep, so the logic's calibration takes the last code, 7, and the error there runs from +371.2 to +589.7 ps over the phase against ±300 ps. This is the design review's J5: the dividers' latency from the release is longest at slow and cold, and the eight codes span 1.75 ns, too little to centre it. The bench then stopped in its relock block runs, where the VCO deck at band 8 and 0.57 V failed its operating point ("timestep too small"). The VCO deck now holds div16_tspc in reset through the operating point (failure note "Model bench decks without an operating point at slow and cold"), and the relock block runs, run alone at ss_cold with `signoff sim` on commit fa8b88e, give 2.456 µs from the sweep's latest first error of +589.7 ps and 2.280 µs from its earliest, +371.2 ps, with the window's lowest gain of 73.9 MHz/V, past 2 µs. realign_phases as a whole has not run again at ss_cold. Before the code sweep the bench read the runt window at 233.4 to 288.3° of added retime delay and a release margin of 70.3°, against at least 90°. The release redesign of J2 must widen the codes or shorten the latency.
- **Release at fast and hot with low supply.** At ff_hot_low the runt window lies at 42.2 to 59.1° of added retime delay, the release margin reads 40.8° as at ff, and the calibrated code 3 leaves first errors from −107.4 to +388.6 ps over the tank phase, past ±300 ps. Relock from those errors reads 1.552 µs, inside 2 µs.
- **Release with ss devices and bcs passives.** At ss_bcs the delay sweep of realign_phases classed 27 of its 35 points, from 0 to 354.4° of added retime delay, as inside a runt window, so the release margin reads 0°. Its first fb edges, read again from the run's records with the bench's own delay_point, show why. Besides a window where the edge comes two to four VCO cycles late, from 336.1 to 350.2° (points at 233.4 to 243.2 ps of added delay), the sweep has one where it comes two VCO cycles early, from 71.7 to 132.2° (49.8 to 91.8 ps). The bench's rule places a window where a point is later than its neighbour by more than a cycle and then widens it over every neighbour within 100 ps, so beside an early window it grows over the steady stretch of the sweep. By the bench's convention, with both windows placed by hand, the margin is 8.4° (to the point at 351.6°), still far below 90°. An early window is a failure of the release that the rule was not written for; it is listed in `signoff/pending` (crossings). This is the corner where div2_cml's swing falls to 751 mV and divider_release's odd codes come a VCO cycle late (below). The code search scored codes 3 to 5 early (+11, +11, +13) and code 6 late (−13), so it took code 6, whose first errors run from −382.7 to −164.0 ps over the tank phase, past ±300 ps. Relock from those errors reads 1.304 µs from the latest and 1.536 µs from the earliest, inside 2 µs.
- **Release with ff devices and wcs passives.** At ff_wcs the runt window is narrow, 331.9 to 333.3° of added retime delay, and the retimed release sits 25.3° from it, against at least 90°. The search took code 4 (code 3 scored +8, code 4 −8), whose first errors run from −225.6 to −6.9 ps, inside ±300 ps. Relock reads 0.288 µs from the latest error and 1.288 µs from the earliest.
- **Release codes at ss_bcs.** divider_release reads a step error of 516.2 ps: the odd codes come 266 ps later than the even code below them, where they should come 250 ps earlier (code 0 to 7: 9.0065, 9.2723, 8.5065, 8.7725, 8.0066, 8.2726, 7.5066, 7.7728 ns to the first fb edge), so rel0, the bit that div2_cml takes, moves the first edge about one VCO cycle later where it should move it one cycle earlier. The block bench runs div2_cml, cml2cmos and div16_tspc from an ideal tank, and at this corner div2_cml's swing falls to 751 mV. This is a miss of the release_step row at a crossing, and it lies in the release that the design review's J2 redesign replaces; it is listed in `signoff/pending` (crossings).
- **divider_release at ss_cold** stops because the first fb period after the release reads 2.9 to 6.6 ps short of 8 ns at codes 5 to 7, past the bench's 5 ps tolerance, with a step error of 0.9 ps (`signoff sim` in a scratch copy of commit 97fe8f1 with a record long enough for the second fb edge). Scratch runs of the bench's chain with four fb periods show that the bench is right. div2_core's run-switch gate creeps from 0.49 V to 0.77 V over 30 ns after the release at slow and cold, so the dividers' delay is still falling when the first edge comes, and the periods after it are within 0.5 ps (failure note "div2_cml's run gates creep for tens of ns at slow and cold"). The release redesign removes the run switches. The tolerance stays, and the item stays open.
- **refbuf_trim** read a step of 26.2 ps at ss_cold on the bank of commit 608a733, and code 255 swallowed the bench's 50 % reference there. The ramp switch acted as a source follower above the ramp resistor, so the ramp current fell with the threshold and the supply. With the switch below the resistor at full gate drive (commit f898cfc, failure note "Trim step past 25 ps at slow and cold") the step reads 15.56 to 23.35 ps over the seven corners, code 255 keeps a pulse at ss_cold, and the smaller range is 1.91 ns or more. The rows that take the trimmed reference beside other blocks ran on this bank at every crossing in the spur, loop, cycles and pump_sign benches (commit a87f2a4, table above). realign_phases, the model bench and the wake bench have not run on it at the crossings.
- **Sampler.** The deck failed its operating point at ss_cold because the PFD's state nodes have no DC drive while it runs. The deck now starts the PFD in its standby reset, as realign holds it in the loop, and frees it over the first 50 ps. That start also removed a half-set PFD from the old deck's operating point at ff, where W had read 89.1 ps. W read 76.6 ps at ss_bcs, because the window is an rppd and cap_cmim ramp and both passives run low there. The ramp resistor went from 6 to 8 µm and the bench's window search now spans ±300 ps in eight halvings (commit d31d8cd, failure note "Sampler window below 100 ps with best-case passives"). The whole bench ran at tt, ff, ss_cold and ss_bcs, and the window search alone at ss, ff_hot_low and ff_wcs. The window is still 12.5 to 28 ps late against ref2x, so its early edge at ss_bcs is 83.2 ps. The window search at ff_hot_low, which had not finished in the first crossing run, finished in both runs made since, and the cause of the first stop is not known.
- **PFD reset pulse.** The old reset was almost all gate delay, and its rppd and MIM part moves with the devices because the passives' corners follow the devices' corners. The reset is now timed by an rppd ramp into NMOS gate oxide, which is thinner where the devices are fast (commit 079ddb3, failure note "PFD reset pulse spread over the corners"), and reads 163.6 to 243.0 ps over the seven corners in the pfd bench. The pfd_cp bench, the spurs, the pump sign and the loop ran on it at every crossing (commit a87f2a4), and the model's pump deck at tt, ss and ff only.
- **VCO range and the loop over the vtune window.** vco_range leaves at least 51.9 MHz below 3.92 GHz (ss_bcs) and 36.0 MHz above 4.08 GHz (ff_wcs). The model bench now runs at every crossing. It had stopped at ss_cold on the VCO deck's operating point, and its lock search read only 0.1 V either side of vpreset (failure notes "Model bench decks without an operating point at slow and cold" and "Model bench lock search reached only 0.1 V from mid-range"). Read at five points across the window, each band's gain falls from its peak to 0.45 to 0.75 of it at the window's ends. The bandwidth at the lock point meets 1.2 to 2.8 MHz at every corner and crossing, and at the window's ends it reads 1.13 MHz at ss and ss_bcs and 1.03 and 3.00 MHz at ss_cold (`signoff/pending`, bandwidth_window). The 2.69 MHz that the earlier extrapolated gain gave at ff_wcs at the lock point reads 2.55 MHz there now.
- **The whole pll at slow and cold.** At ss_cold the loop bench stopped on its first run of the pll subcircuit: dynamic gmin stepping, true gmin stepping, source stepping and the transient operating point each failed ("timestep too small", every node voltage not a number), although the dividers and the PFD were held in reset through the operating point as in the model bench's decks. The same deck with `.option rshunt=1e12`, a 1 TΩ shunt from every node to ground, found its operating point in 6 s against 7 min for the failure. The nodes that lack a DC path were not found. With that option in a scratch copy of the deck writer, pfd_cp, pump_sign, spur, cycles and the loop ran at ss_cold. The committed deck writer has no such option, so `make crossings` stops at ss_cold on the benches that run the whole pll, and the item is listed in `signoff/pending` (crossings).
- **Trim residual at slow and cold.** With a 40 % reference at ss_cold the duty trim ended at code 37 with a residual of 47.3 ps, two steps of 23.3 ps, where the other corners end within about one step. The spur at 62.5 MHz there reads −61.7 dBc, inside −40 dBc. The cause has not been looked for.
- **Loop at the crossings.** The loop locks from 1.03 ns late at every crossing, with the final error, the held drift, the power and the pump bias ripple inside the limits that the specification and the project set at tt. The largest tone on the fb edges over the settled 64 comparisons reads −64.4 dBc at 5.0 MHz at ff_hot_low and −64.6 dBc at 8.3 MHz at ff_wcs, against −71.5 dBc at tt, and at ss_cold it misses the project's −60 dBc with −49.6 dBc at 4.9 MHz (185 fs of jitter). Read from the same run's records after the bench's own fit of the settling tail and the two-comparison pattern, the fb edges at ss_cold keep a wobble of 0.78 ps peak to peak (0.18 ps rms) with a period of about 25 comparisons, against 0.18 ps at tt. The ref2x edges stay within 0.19 ps peak to peak, and the tone that vtune's own spectrum gives through the oscillator gain is −63.3 dBc, 13.6 dB below the edges' tone, so the wobble enters between the tank and fb or in the oscillator's bias rather than through vtune. A second run of the same deck outside the bench, recording div2_core's run gate and common sources, clk2g, the three bias outputs and the filter's nodes, gave the same edges. Averaged over each comparison and fitted alike, the wobble correlates with vcap (−0.77, 4.9 µV peak to peak), vc (0.47) and vtune (0.38, 86 µV) and not with the run gate, the common sources, clk2g or the VCO's and the dividers' bias (|r| ≤ 0.17). In each 64-comparison window from the 40th comparison on, a tail fit of degree six or eight still leaves 0.5 to 0.6 ps peak to peak, and the spectrum's peak moves between 3.9, 5.0 and 8.4 MHz from window to window, so the residue is steady but not one tone. Its source has not been found, and whether the 10 ps time step sets part of it has not been tried (failure note [Edge wobble on fb at slow and cold](failures/loop-tone-ss-cold.md)).
- **Output buffer in standby at ff_hot_low** draws 23.7 µA against under 2 µA at the other corners run, the leakage of fast devices when hot. No row bounds the standby current.
- The tuning range, the pump currents and match, the three amplifier loops' margins, the window comparators, div16_tspc and div2_cml's division hold at every crossing run.

