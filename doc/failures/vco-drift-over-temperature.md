# The band found cold does not hold the lock over temperature

The logic picks the band once, at cold lock, and the loop must then hold 4.0 GHz with vtune inside the control range (0.30 V to VDD − 0.30 V) wherever the temperature goes. The vco_drift bench (`signoff sim` on ba454e5, and the same figures in the clean-clone CI run of 2581629) runs the extracted VCO at the corner's process, supply and passives at −40 and 105 C, with the coil's winding on the aluminium coefficient of the kit's parasitic resistor model, and moves a lock at either end of the vtune window to the other temperature. The band that the search finds at −40 C falls by 23.1 MHz at tt, 38.2 MHz at ss and 6.1 MHz at ff from −40 to 105 C at mid-range. At tt a lock at the window's bottom (0.42 V) taken hot moves to 0.23 V when cold, 70 mV below the range. At ss the band's curve flattens above the window (5.8 MHz from 0.741 to 0.840 V cold), and hot the band tops out at 3.9858 GHz, 22.9 MHz short of a lock taken cold at the window's top. The same runs at the rails of bands 0 and 15 read 1.3277 V of thin-oxide stress at ff and −40 C, above 1.3 V: the coil's winding loses 24 % of its resistance cold, its Q rises from 10 to about 13, and the tank's swing grows by about a fifth (2.40 against 1.995 V differential peak to peak in band 15 at vtune 0).

Cause: the window (0.35 to 0.65 VDD) leaves 60 to 80 mV of the control range on each side, while the VCO's frequency at a fixed band and vtune moves by 6 to 38 MHz over temperature, 35 to 400 mV at the gain where the window ends. Nothing in the VCO's bias follows temperature: its tail current is set by VDD over an rppd resistor, whose coefficient is small, and the varactors' bias taps are fixed fractions of VDD. The coil model of the other benches holds Q = 10 at every temperature, so no bench had seen the amplitude's move.

## Attempts

Each attempt ran `signoff sim` of vco_drift at tt, ss and ff on a scratch copy of commit 97fe8f1, with the schematic VCO unless said otherwise. The unchanged schematic reads −49.5, −341.7 and +92.9 mV of margin and 1.2710, 1.2165 and 1.3252 V of stress at tt, ss and ff, close to the extracted core's −70.0, −364.2, +70.7 mV and 1.2696, 1.2183, 1.3277 V.

| Change | Margin tt / ss / ff (mV) | Stress tt / ss / ff (V) |
|---|---|---|
| Tail current proportional to absolute temperature (extracted VCO) | −250.6 / −372.1 / −176.6 | 1.2331 / 1.1763 / 1.2833 |
| Ladder's bottom resistor in rhigh, 11.47 µm | +15.8 / −213.4 / +28.7 | 1.3143 / 1.2655 / 1.3570 |
| Top tap on its own rppd ladder, lower taps on an rhigh-bottom ladder | +10.1 / −268.9 / +76.6 | 1.3157 / 1.2666 / 1.3593 |
| rhigh bottom, 7.95 µm, so that the taps at −40 C equal the drawn ones | +11.6 / −383.9 / +33.2 | 1.2710 / 1.2246 / 1.3110 |
| As above with a tail current proportional to absolute temperature | −249.4 / −391.7 / −189.8 | 1.2354 / 1.1836 / 1.2811 |
| rhigh bottom, 7.95 µm, and the top tap at 0.84 of VDD | +0.7 / −491.1 / +18.4 | 1.2520 / 1.2078 / 1.2893 |
| The same, drawn and extracted (DRC and LVS clean) | −48.5 / −526.8 / +99.4 | 1.2503 / 1.2093 / 1.2906 |

The tail current was a sizing trial, a source that scales the bias output by T / 300 K. It holds the swing and meets the stress at every corner, but the band then falls 35.6, 38.0 and 32.5 MHz over temperature, because the swing that falls as the die heats had been raising the frequency. The rhigh resistor (−2.3e-3 per kelvin, against +1.7e-4 for rppd) lowers the varactor taps as the die heats, which halves the drift at tt and holds the lock inside the control range at tt and ff on the schematic. Where it raises the taps cold, group 1 and the top group exceed 1.3 V at tt and ff. With the taps held to their drawn values at −40 C, and the top tap lowered to 0.84 of VDD, the stress is met at every corner on the extracted core, but band_lock_step reads 0.3289 V at ss against at most 0.32 V, and the margin at tt falls back to −48.5 mV in the extracted core's band 9. None was kept. At ss every change that lowers the taps hot leaves the band's top lower, and the margin there grows worse.

The stress at ff and the tuning at ss pull the top tap and the tank's swing in opposite directions, because both are set as fixed fractions of VDD. A top tap that follows the devices' threshold rather than VDD, or more tuning range above the window at ss, has not been tried. Until then vco_drift and vco_drift_stress stand in `signoff/pending` with these attempts, and the logic's window check after a lock-wait time-out re-steps the band once lock has been lost. The coil model takes its temperature coefficient only once the swing is held.
