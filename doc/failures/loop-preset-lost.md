# loop: preset filter voltage lost at time zero

The loop decks first preset vc, vcap and vtune with `.ic` and started the transient with `uic`. vtune read 0.09 V instead of 0.5 V a tenth of a nanosecond later, and the band search measured a falling frequency against vtune.
The kit's cap_cmim has an internal node behind a 55 mOhm series resistor. With `uic` that node starts at 0 V, so the 130 pF capacitor pulled its own terminal to ground at once.
The decks now run the operating point with the `.ic` values forced and start the transient from it, so every internal node agrees with the preset.
