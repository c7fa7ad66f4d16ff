# refbuf_trim: trim step spread across corners

The first cut starved the two edge stages with an NMOS mirror fed from an rppd resistor and a diode-connected NMOS. The step came out at 20 ps at ss but 10.5 ps at ff, a ratio near 2, so no single resistor value gave 1.8 ns of range at ff and a step below 25 ps at ss. The bias current moved by 1.55 between the corners because the diode voltage is higher at ss (slow process outweighs the hot threshold shift) while VDD is lower, and the mirror dropped out of saturation near the trip point at ss.

The mirror was replaced by an rppd resistor in series with the stage switch, so the bank discharges as an RC ramp and each unit of delay follows R times C only. The spread fell to 1.6, which is the kit's R and C corners plus the detector trip. The change also removed the bias branch and its static current.

A second problem was a step of about one LSB at the sign change, where the 127-unit fixed group swaps with the full binary group. The off-state residual of each unit (its bottom-plate parasitic in series with the unit) did not track between the two groups. Minimum-width bank switches and smaller bottom-plate wire estimates brought the mismatch below 2 ps.
