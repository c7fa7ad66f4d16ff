# Edge wobble on fb at slow and cold

The whole transistor loop at ss_cold (ss devices, 1.14 V, −40 C, wcs passives), run once at the crossings on commit a87f2a4 with a 1 TΩ solver shunt on every node, locked from 1.03 ns late and met every loop row but the tone. The loop bench read the largest tone on the fb edges over the settled 64 comparisons at −49.6 dBc and 4.9 MHz, against the project's −60 dBc, which is met at tt (−71.5 dBc) and at the other three crossings (−64.4 dBc at ff_hot_low the closest).

## What was read

After the bench's own fit of a quartic settling tail and the two-comparison pattern, the last 64 fb edges keep 0.78 ps peak to peak (0.18 ps rms), against 0.18 ps at tt and 0.13 ps at ff_hot_low. The ref2x edges of the same run stay within 0.19 ps, and vtune's own spectrum through the oscillator gain gives −63.3 dBc, 13.6 dB below the edges. A second run of the bench's deck, recording div2_core's run gate and common sources, clk2g, the three bias outputs and the filter's nodes, reproduced the same edges. Averaged over each comparison and fitted alike, the residue correlates with vcap (−0.77), vc (0.47) and vtune (0.38) and with none of the divider and bias nodes (|r| ≤ 0.17), whose residues are below 25 µV. With a tail of degree six or eight the residue stays at 0.5 to 0.6 ps in every 64-comparison window from the 40th comparison on, and its spectral peak moves between 3.9, 5.0 and 8.4 MHz from window to window.

## Status

The residue is steady but is not one tone, and its source has not been found. A run with a smaller largest time step than the bench's 10 ps would show whether the simulation sets part of it, and one with the VCO's tail and the dividers' supply nodes recorded would follow it into the tank. It is listed in `signoff/pending` (crossings).
