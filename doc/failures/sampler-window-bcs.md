# Sampler window below 100 ps with best-case passives

The sampler bench read W = 76.6 ps at the crossing corner ss_bcs (ss devices, 1.14 V, 105 C, bcs passives), and 89.1 ps at ff and ff_hot_low, where the block table asks W to exceed the static error and the trim residual, about 100 ps.

## Cause

The window delay is the RC ramp of smp_window_delay, an rppd resistor into a cap_cmim capacitor, and it sets nearly all of W. ss and ss_bcs differ only in their passives, and both window edges moved by 40.6 ps between them (89.1 and 145.3 ps early and late at ss, 48.4 and 104.7 ps at ss_bcs), so the bcs corners of the resistor and the capacitor, each about 10 % low, took a third of W. The design value of about 110 ps at tt left no room for that.

The window is also off centre, later than ref2x by half the difference of its edges: 12.5 ps at tt, 28.1 ps at ss and ss_bcs, 4.7 ps at ff. The two input buffers carry different loads (fb_s drives two flop data inputs, ck_s two clock inputs, and fb_b also clocks the dn_late flop), so in a scratch run at tt the ramp output of the ref2x buffer lagged its plain output by 101.6 ps and that of the fb buffer by 72.8 ps, and the two window flops' setup times differ by a further amount that grows at ss.

## Fix

The ramp resistor went from 6 to 8 µm, about 4 kΩ, so W reads about 140 ps at tt and stays above 100 ps with bcs passives. The bench's window search now halves 600 ps eight times, since the late edge reaches about 200 ps at ss and slow and cold, past the earlier ±200 ps span.

Window search of the bench in scratch decks on the changed sampler, ±300 ps in eight halvings:

| Corner | Early edge | Late edge | W |
|---|---|---|---|
| tt | 130.1 ps | 155.9 ps | 143.0 ps |
| ss | 137.1 ps | 193.4 ps | 165.2 ps |
| ff | 116.0 ps | 120.7 ps | 118.4 ps |
| ss_cold | 139.5 ps | 198.0 ps | 168.8 ps |
| ff_hot_low | 111.3 ps | 130.1 ps | 120.7 ps |
| ss_bcs | 83.2 ps | 139.5 ps | 111.3 ps |
| ff_wcs | 162.9 ps | 167.6 ps | 165.2 ps |

The sampler bench itself, with `signoff sim`, read the same W at tt, ff, ss_cold and ss_bcs, with every early, late and in-window decision right and dn_late reacting to a missed edge.

The offset of the window is not mended, so its early edge at ss_bcs stays at 83.2 ps. Balancing the two buffers' loads and the window flops' clock and data edges would centre it.
