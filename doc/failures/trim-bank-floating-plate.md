# The trim bank's off capacitors floated

## Symptom

The duty difference of the reference path (refbuf_trim, the doubler and the PFD held in reset) kept moving for hundreds of ns after a run started: at ss and duty code 0 from −189.8 ps in the second reference period to −150.3 ps in the fifteenth (see the failure note "Wake bench first edge late against the block runs", section "Trim read before the reference path settles"). The benches' trim search reads the second period, so the code that it preset left the settled path about 40 ps off at ss.

## Cause

Each group of refbuf_trim's two capacitor banks had one switch, from its bottom plate to ground. A group that was off left its bottom plate floating. The ramp node swings the plate through the capacitor, and at its low point the plate went about 0.3 V below ground, where the off switch conducts backwards (its gate at ground and the plate as its source). Each cycle that pumped a little charge onto the plate, so the plate's mean voltage climbed over hundreds of ns, and the group took part in the end of the ramp less and less. A scratch bench ran the trim deck for 480 ns longer than the benches' search does and read one period there (`signoff sim` in a scratch copy of commit 409d580). At tt and code 0 the fixed group's plate of the rising-edge bank swung from −0.369 to +0.532 V, mean +0.091 V, in the first period, and from −0.256 to +0.806 V, mean +0.445 V, after 480 ns, still climbing by about 0.01 V every 130 ns. The settled reading lay later than the second period's by 21 to 22 ps at tt (codes 0 to 3), 41 to 43 ps at ss (codes 0, 1, 3, 4) and 11 ps at ff (codes 0 to 3). The search reached code 4 at ss when read early and code 3 when read settled, where the early code reads +41.7 ps; at tt and ff it reached the same code both ways (2 and 2).

The logic's own search was read from `pll_seq`, not simulated. Its sign reading comes at duty code 0 after the band search and acquisition, microseconds after power-up, so the rising-edge bank's fixed group, off at code 0, has floated all that time. Where the sign is 1 the falling-edge bank's fixed group turns off at the first magnitude step, and the reading of bit 6 follows 0.2 to 0.7 µs later, partly settled.

## Fix

A group that is off now has its bottom plate shorted to the ramp node by an NMOS switch, whose gate is the same group's enable in the other bank, which is its complement. The capacitor then holds no charge, and no plate floats. Above VDD less a threshold the switch opens, and the uncharged capacitor carries the plate with the node. The ground switches went from one a unit to one a 4 units (33 in each bank), and the shorting switches are one a group up to 16 units and one a 16 units above, with the fixed group matching the binary groups' counts (33 and 11), so that the off residual is the same on either side of the sign.

Tried on the way, each with `signoff sim` of the refbuf_trim bench in scratch copies of commit 409d580 (the drawn bank read 18.98, 23.79 and 14.91 ps a step at tt, ss and ff, ranges of at least 2.29, 2.83 and 1.81 ns, and sign offsets of 1.8, 1.6 and 2.0 ps):

| Bank | Step tt / ss / ff | Smaller range tt / ss / ff | Sign offset tt / ss / ff | Result |
|---|---|---|---|---|
| Transmission gates to the node, 8 fingers in the fixed group, 127 ground switches | 19.89 ps at tt | 2.22 ns at tt | 20.7 ps at tt | a step at the sign change |
| The same with 11 fingers in the fixed group | 17.70 / 22.42 / 13.77 ps | 2.22 / 2.78 / 1.74 ns | 3.2 / 3.1 / 3.8 ps | range below the 1.8 ns of the block table at ff |
| The same with the ramp resistors 15.6 µm long in place of 14.7 | 18.69 ps at tt, 14.54 at ff | 2.35 ns at tt, 1.84 at ff | 3.3 ps at tt | at ss code 255 swallowed: the ramp node reached only 0.44 V before its reset and ref_a peaked at 0.64 V |
| Transmission gates, ground switches one a 4 units, 14.7 µm | 18.32 / 23.20 / 14.21 ps | 2.34 / 2.91 / 1.84 ns | 0.6 / 0.4 / 0.8 ps | uneven steps: at ss code 3 to 4 moved the duty difference by 65.6 ps against 35 to 43 ps a code below it |
| NMOS shorts only, ground switches one a 4 units, 14.7 µm (kept) | 19.28 / 24.25 / 15.05 ps | 2.39 / 2.96 / 1.89 ns | 0.3 / 0.6 / 0.2 ps | kept |

In the transmission gates the PMOS halves added to each small group's off residual, so the small groups' steps fell short and the step at bit 2 was 1.4 units. Without them, the kept bank at ss moves the duty difference by 44.8, 50.1 and 44.8 ps for codes 0 to 3. The scratch bench of the symptom, run on the kept bank, reads the same difference in the second period and 480 ns later within 0.1 ps at ss (codes 0 and 1), and the fixed group's plate of the rising-edge bank at ss runs from +0.111 to +1.126 V in every period from 22 ns to 480 ns. The trim searches at tt, ss and ff reach codes 2, 2 and 1.

A second scratch bench read the duty difference at all 128 magnitudes with the sign at 0, at tt, on the kept bank: it rises with every code, by 40.1 ps a code on average, 35.1 ps at its smallest (code 6 to 7) and 54.0 ps at its largest (code 111 to 112).

Not run: the whole loop, wake and spur benches on the kept bank before its CI run (the CI run of commit 608a733 ran them after), the other sign and the other corners of the code sweep.
