# div2_cml's run gates creep for tens of ns at slow and cold

At the crossing corner ss_cold (ss devices, 1.14 V, −40 C, wcs passives) divider_release stops because the first fb period reads 2.9 to 6.6 ps short of 8 ns at codes 5 to 7, past the bench's 5 ps tolerance. The bench is right. The dividers' delay from the tank is still falling when the first fb edge comes, so that edge is late against the steady train.

## Runs

Scratch decks of divider_release's chain (the bench's own deck with a record of four fb periods and internal nodes saved, 4 ps step) were run at ss_cold and at tt. Period errors are against 8 ns.

| Corner, code | First edge after the release | Rising periods | Falling periods |
|---|---|---|---|
| ss_cold, 7 | 8.2596 ns | −6.63, +0.43, +0.16, +0.04 ps | −0.24, +0.31, +0.08 ps |
| ss_cold, 0 | 10.0054 ns | −2.91, +0.13, +0.05, +0.01 ps | −0.18, +0.10, +0.03 ps |
| tt, 7 | 7.0970 ns | +0.10, 0.00, 0.00 ps | +0.02, 0.00, 0.00 ps |

At ss_cold and code 7, div16_tspc's retime takes 191.5 ps from its clki edge to each fb rise, the same for the first and the later edges, so the retime and the edge measure add nothing. The clki periods before the first fb edge are 0.7 to 7.5 ps short of 500 ps, and those before the second alternate within ±1.3 ps about 500 ps. The q2 crossing of div2_core is 6.9 ps late against its settled phase 3 ns after the release, 2.2 ps at 9 ns, 0.9 ps at 13 ns and below 0.1 ps after 25 ns.

## Cause

The run switches under div2_core's clock pairs take their gate runl from a follower on runp, sunk by 50 µA, and a PMOS driven by runn is meant to lift it to VDD. runn rests at the low CML level once the release has passed, so that PMOS has only about 0.4 V of gate drive, which at ss and −40 C leaves it in weak inversion against the follower's sink. After the release runl reads 0.49 V at 0.5 ns, 0.62 V at 2 ns, 0.67 V at 8 ns, 0.71 V at 12 ns and 0.77 V at 30 ns, and the run switch's drain (the clock pairs' common source) falls from 128 mV at 1 ns to 56 mV at 8 ns and 29 mV at 30 ns. The clock pairs' current keeps rising over that time and div2_core keeps getting faster. At tt runl reaches 1.15 V within 4 ns and the common source sits at 11 mV from 2 ns on.

## Fix

Not built. The release redesign of the fifth design review (J2) gives each clock pair a tail source that runs whenever en is high and removes the run switches, so the release no longer changes the clock pairs' current. The error is small against the ±300 ps realignment budget, but it is a start transient of the dividers and not a fault of the bench, so the bench's 5 ps tolerance on the first period stays.
