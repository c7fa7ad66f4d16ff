# Loop bandwidth over its limit at ff after the top varactor grew

To keep the top varactor group's oxide under 1.3 V on the extracted core, its varactor first grew from 16 to 24 µm (see the note "Top varactor group over the stress limit on the extracted core"). The tuning rows passed, but in the clean-clone CI run the model's VCO gain at the ff lock point (band 4 at 0.707 V, high in the window) was 200 MHz/V, 44 MHz/V at the bottom of the window and 266 MHz/V at the top. The bandwidth row read 3.08 MHz against 2.8 MHz and the relock row 2.83 µs against 2 µs, both at ff. The larger varactor added gain exactly where the top group already dominates.

The varactor is back at 16 µm, and the top ladder tap moved from 0.885 to 0.857 of VDD (xrl3 16.5 µm, xrl2 22.73 µm, the other taps unchanged), which lowers the worst gate by the same 35 mV at ff without changing the swing. The extracted core then reads 1.287 V at ff, and the model at ff gives 161 MHz/V at the lock point with 155 to 168 MHz/V across the window, 2.46 MHz of bandwidth, 59.2° of margin and 1.20 µs of relock (`signoff sim` of vco_tune and model at ff on the same commit). The whole CI has not been run on this change.

## Extracted core against the schematic

Against the bare schematic of the same circuit (`signoff sim signoff/kalsampleclock.toml vco_tune --schematic` at each corner, commit 5946ca5), the extracted core runs 42.6, 45.6 and 35.8 MHz lower at the top of band 15 at tt, ss and ff (4.328 to 4.285, 4.189 to 4.144 and 4.458 to 4.422 GHz) and 4.4, 6.2 and 0.0 MHz lower at the bottom of band 0. The wiring adds most where the tank capacitance is smallest, so the upper end moves and the lower end hardly does. The upper end at ss keeps 64 MHz above 4.08 GHz, so the bands were not recentred.

Against the last run on the schematic core (the clean-clone CI run of commit b36396d), bandwidth 2.30, 1.86 and 1.75 MHz became 2.34, 1.68 and 2.46 MHz at tt, ss and ff, phase margin 57.2, 59.3 and 54.9° became 59.4, 60.5 and 59.2°, relock 1.63, 1.56 and 1.72 µs became 1.32, 1.50 and 1.20 µs, and jitter 280, 365 and 181 fs became 274, 340 and 196 fs. The whole transistor loop at tt drew 17.14 mW instead of 16.85 mW. Its pair-mean drift was 9.48 ps on the schematic core and 10.96 ps from a 1274 ps start in the CI run of d7037e9, and 8.55 ps from the aimed 1030 ps start afterwards.
