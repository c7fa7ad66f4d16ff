# Loop bandwidth over its limit at ff after the top varactor grew

To keep the top varactor group's oxide under 1.3 V on the extracted core, its varactor first grew from 16 to 24 µm (see the note "Top varactor group over the stress limit on the extracted core"). The tuning rows passed, but in the clean-clone CI run the model's VCO gain at the ff lock point (band 4 at 0.707 V, high in the window) was 200 MHz/V, 44 MHz/V at the bottom of the window and 266 MHz/V at the top. The bandwidth row read 3.08 MHz against 2.8 MHz and the relock row 2.83 µs against 2 µs, both at ff. The larger varactor added gain exactly where the top group already dominates.

The varactor is back at 16 µm, and the top ladder tap moved from 0.885 to 0.857 of VDD (xrl3 16.5 µm, xrl2 22.73 µm, the other taps unchanged), which lowers the worst gate by the same 35 mV at ff without changing the swing. The extracted core then reads 1.287 V at ff, and the model at ff gives 161 MHz/V at the lock point with 155 to 168 MHz/V across the window, 2.46 MHz of bandwidth, 59.2° of margin and 1.20 µs of relock (`signoff sim` of vco_tune and model at ff on the same commit). The whole CI has not been run on this change.
