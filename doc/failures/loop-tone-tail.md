# Loop tone read from the settling tail

## Symptom

The loop_tone row of the whole transistor loop reads -59.69 dBc at 3.91 MHz from vtune (the fb edges read -67.41 dBc) in the clean-clone CI run of 7bca034, loop bench at tt, against at most -60 dBc. The CI run of 3c9e3d9, before div2_cml was split into div2_retime and div2_core, read -77.9 dBc from vtune and -64.8 dBc from the edges. The 3.91 MHz peak is exactly two cycles of the 512 ns window.

## What the record shows

The record of the 7bca034 run (run.raw of the loop bench at tt, 1.381 us long) was read with `pllbench.read_raw`. The instantaneous values below were taken at the window start, inside the window and at the end of the run.

| Node | 0.62 us | 0.80 us | 1.00 us | 1.20 us | 1.381 us |
|---|---|---|---|---|---|
| vtune (mV) | 663.65 | 673.28 | 670.80 | 668.75 | 670.63 |
| xcp.vrep (mV) | 673.68 | 666.65 | 669.33 | 671.16 | 678.21 |
| xcp.vbp (mV) | 633.70 | 633.32 | 633.20 | 632.94 | 633.62 |

vtune is not settled in the window, and the pump's replica drain (vrep) rises by more than 10 mV from 0.8 us to the end while vbp barely moves. The quartic detrend of the tone measurement does not follow an exponential tail of this kind, so the residue lands in the lowest bins. Read again from the same record, the largest vtune tone is -74.4 dBc at 5.49 MHz over the last 384 ns and -88.6 dBc at 8.06 MHz over the last 256 ns.

## Cause

The likely cause is a settling tail that is still present in the window, not a steady tone. The slow drift of the pump's replica bias may shift the pump's balance, and so the loop's static offset, while the window is read. This is not confirmed. No loop run with a longer settle, with the former div2_cml or with the internal nodes saved has been made, so the tail cannot yet be told apart from the divider change or traced to a node.

## Fix

None yet. The runs that will separate the causes are the loop bench at tt with a settle of about 1.65 us (in a scratch configuration only, because CI has no room for a longer loop run), the loop with the former div2_cml, and a loop run that saves vc, vcap, the pump's bias and replica nodes, the bias block's outputs and div2_retime's nodes. Each costs about 40 min on one core at tt.

## Diagnostic runs

Two loop runs at tt with `signoff sim` on commit 94158c0, outside CI, with vc, vcap, the pump's vbn, vcas and sref, the bias lines and div2_retime's run nodes saved:

| Run | loop_tone |
|---|---|
| the loop as built, 1.65 µs after the first comparison | −76.63 dBc |
| the former div2_cml (before div2_retime), 1.35 µs | −63.25 dBc |

The −59.69 dBc of the CI runs is the settling tail in the first part of the window, and div2_retime's change to the loop lengthens that tail. No attempt at the row has been made yet.

Read from the 1.65 µs record at 0.6, 0.9, 1.2, 1.5 and 1.65 µs: vcap (C1) falls 704.0, 689.0, 681.6, 678.1, 677.0 mV towards vc (674.7 mV at the end), while the bias lines stay within 1.2 mV (ibias_cp 440.87 to 440.93 mV, vcas 640.94 to 641.15 mV, ibias_vco 526.1 to 527.2 mV) and vrep follows vc about 5.6 mV above it. The tail is C1 still charging through R1, the loop's slow mode near the filter zero, and not a drift of the pump's or the bias block's nodes. These are point readings of the record, not plots.
