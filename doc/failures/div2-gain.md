# div2_cml: latches lost their state at a 0.7 V p-p clock

With 400 Ω loads and a hold pair smaller than the data pair, the divider only worked with a clock of about
1.4 V p-p. The AC coupling divides the 0.7 V p-p tank swing down to about 0.5 V p-p at the clock gates, so
both clock devices conduct for most of the cycle. The latch then acts as a weak amplifier and both outputs
settle to the common mode.

The loads were raised to about 780 Ω and the hold pair made as wide as the data pair. The divider now
free-runs near 3 GHz output without a clock, so it has gain to spare, and at tt it still divides a 4 GHz
clock of 0.4 V p-p. The bias resistors from the mirror gate to the clock gates were cut to 5 kΩ so the clock
bias recovers within about 1 ns after the run switches close.
