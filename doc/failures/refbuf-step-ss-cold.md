# Trim step past 25 ps at slow and cold

At the crossing corner ss_cold (ss devices, 1.14 V, −40 C, wcs passives) the refbuf_trim bench read a step of 26.2 ps against the block table's 10 to 25 ps, and code 255 swallowed the bench's 50 % reference there, so its mean shift and its range could not be read. The same bank reads 15.1 ps at ff, whose range of 1.89 ns is close to the table's 1.8 ns, so the step spread 1.74 times over the corners against 1.75 that the two bounds leave, and no resistor length met both with any margin.

## Cause

Each edge stage discharged its ramp node through the switch NMOS into the ramp resistor below it. The switch then works as a source follower, and the ramp current is the resistor's share of VDD less the switch's gate-source voltage, not the node voltage over the resistor. Read at code 0 from scratch decks of the bench at each corner, the resistor's top node stood at 0.515 V at ss_cold against 0.579 V at ss, 0.631 V at tt and 0.688 V at ff, so the current fell with the threshold and the supply. The detector's trip point, 0.420 V at ss_cold and 0.480 V at ff, added less.

## Fix

The switch now sits below the resistor at full gate drive, in both stages, so the ramp node discharges through the resistor alone and the delay of each unit follows R times C and the trip point. The resistors went from 14.7 to 20 µm to keep the step at tt. The two stages and the bank are unchanged otherwise.

Figures of the refbuf_trim bench with `signoff sim`, before and after:

| Corner | Step before | Step after | Smaller range after | Mean shift after | Sign offset after |
|---|---|---|---|---|---|
| tt | 19.28 ps | 19.27 ps | 2.38 ns | 182.0 ps | 0.67 ps |
| ss | 24.25 ps | 23.35 ps | 2.83 ns | 279.0 ps | 1.16 ps |
| ff | 15.05 ps | 15.56 ps | 1.95 ns | 115.4 ps | 0.50 ps |
| ss_cold | 26.18 ps | 22.72 ps | 2.75 ns | 306.9 ps | 1.12 ps |
| ff_hot_low | 15.2 ps | 16.23 ps | 2.01 ns | 135.6 ps | 0.60 ps |
| ss_bcs | 16.6 ps | 15.73 ps | 1.91 ns | 201.4 ps | 0.85 ps |
| ff_wcs | 21.9 ps | 22.94 ps | 2.85 ns | 158.8 ps | 0.71 ps |

Code 255 now leaves a trimmed pulse at ss_cold, 7.69 ns of rising delay and 1.68 ns of falling delay in the scratch deck. The mean shift at the largest codes rose from 152.2, 250.9 and 92.6 ps at tt, ss and ff, and the sign offset from 0.31, 0.62 and 0.20 ps, both still small against a step. The node between the resistor and the switch now rises 0.15 V above VDD for a few tens of ps at ff as the switch's gate couples into it at turn-on. The supply current fell by about 1 µA.

Not run on this bank: the benches that take refbuf_trim beside other blocks (sampler flag timing, trim_sign, the spur rows, loop with its preset trim code, cycles, pump_sign, realign_phases and the model bench).
