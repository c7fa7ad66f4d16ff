# Loop tone read from the tank's ripple on vtune

## Symptom

The loop_tone row of the whole transistor loop read -59.69 dBc at 3.91 MHz from vtune (the fb edges read -67.41 dBc) in the clean-clone CI runs of 299004f, 7bca034 and 94158c0, loop bench at tt, against at most -60 dBc. The CI run of 3c9e3d9, before div2_cml was split into div2_retime and div2_core, read -77.9 dBc from vtune and -64.8 dBc from the edges. The behavioural settling run with the same filter and pump read -84.6 dBc from vtune in the same runs.

## Runs that did not find it

Two loop runs at tt with `signoff sim` on commit 94158c0, outside CI, with vc, vcap, the pump's vbn, vcas and sref, the bias lines and div2_retime's run nodes saved:

| Run | loop_tone |
|---|---|
| the loop as built, 1.65 µs after the first comparison | −76.63 dBc |
| the former div2_cml (before div2_retime), 1.35 µs | −63.25 dBc |

Read from the 1.65 µs record, vcap (C1) falls from 704.0 to 677.0 mV towards vc between 0.6 and 1.65 µs, while the bias lines stay within 1.2 mV. That is the loop's slow mode near the filter zero, and the phase-domain model of the loop gives the same tail (vcap 28 mV above its end value at 0.6 µs after a 1.03 ns step). These runs were read as a settling tail that the quartic of the tone measurement did not follow. That reading was wrong.

## Cause

A loop run at tt with `signoff sim` on commit fca3be9, outside CI, in a scratch copy whose loop deck also saved vc and vcap, and its record was read three ways over the 512 ns window, each with the quartic and the reference pattern fitted out:

- vtune sampled at a point every 0.5 ns, as the measurement did, leaves a slow wobble of about ±60 µV with a period near 250 ns, which is the 3.91 MHz tone.
- vtune averaged exactly over each 16 ns, from the record's own 10 ps points, leaves at most ±8 µV, with no such wobble.
- vc leaves ±12 µV either way.

The fb edge times less their own quartic leave less than 0.1 ps. The slow mode is smooth, and the quartic follows it.

vtune carries the tank's ripple through the varactors: 4.4 mV at 8.0 GHz and 0.56 mV at 4.0 GHz in the same record, read from a Hann-windowed spectrum of its last 64 ns. A point sample every 0.5 ns, which is two periods of 4.0 GHz and four of 8.0 GHz, folds that ripple down to the VCO's offset from 4.0 GHz, which moves slowly through the window as the loop settles, and the fold reads as a tone of a few MHz. The behavioural oscillator has no tank and no ripple on vtune, which is why the settling run never showed it. div2_retime and the loop's other changes moved the fold, not a tone of the loop.

## Fix

The vtune tone measurement (`tones.vtune_tone`) now takes the mean of vtune over each 0.5 ns interval, from the record's trapezoidal integral, in place of a point sample. An interval of two VCO cycles has its nulls at 4.0 and 8.0 GHz. Read again that way, the record of the loop run above gives -79.45 dBc from vtune and leaves the edges' -67.41 dBc as the row's figure. The settling run's record reads -84.57 dBc from vtune either way. Two tests hold the change: a vtune record with 1 mV of ripple at 4.0021 GHz and 0.5 mV at its second harmonic must read below -80 dBc, and a 0.2 mV tone at 10.5 MHz must read within 5 % through the same ripple. The former point-sampled measurement reads -44.1 dBc for the first record and 0.31 mV at 4.6 MHz for the second, so both tests fail on it. No circuit changed.

## Point readings of vtune elsewhere

The cycles bench reads its vtune moves at two single instants, and each instant can carry the same ripple. At the tt amplitude above, the two readings together could be off by up to about 9 mV. The smallest move in the CI run of 4115903 is -14.1 mV (early, at ss), and the row reads only the sign of the moves, so the ripple cannot flip it at that amplitude. The ripple's amplitude at ss and ff has not been read. The ref_loss bench also prints vtune moves read at instants, but its rows read vcap, which carries almost no ripple behind R1 and C1. Neither bench was changed.
