# The band found cold does not hold the lock over temperature

The logic picks the band once, at cold lock, and the loop must then hold 4.0 GHz with vtune inside the control range (0.30 V to VDD − 0.30 V) wherever the temperature goes. The vco_drift bench (`signoff sim` on ba454e5, and the same figures in the clean-clone CI run of 2581629) runs the extracted VCO at the corner's process, supply and passives at −40 and 105 C, with the coil's winding on the aluminium coefficient of the kit's parasitic resistor model, and moves a lock at either end of the vtune window to the other temperature. The band that the search finds at −40 C falls by 23.1 MHz at tt, 38.2 MHz at ss and 6.1 MHz at ff from −40 to 105 C at mid-range. At tt a lock at the window's bottom (0.42 V) taken hot moves to 0.23 V when cold, 70 mV below the range. At ss the band's curve flattens above the window (5.8 MHz from 0.741 to 0.840 V cold), and hot the band tops out at 3.9858 GHz, 22.9 MHz short of a lock taken cold at the window's top. The same runs at the rails of bands 0 and 15 read 1.3277 V of thin-oxide stress at ff and −40 C, above 1.3 V: the coil's winding loses 24 % of its resistance cold, its Q rises from 10 to about 13, and the tank's swing grows by about a fifth (2.40 against 1.995 V differential peak to peak in band 15 at vtune 0).

Cause: the window (0.35 to 0.65 VDD) leaves 60 to 80 mV of the control range on each side, while the VCO's frequency at a fixed band and vtune moves by 6 to 38 MHz over temperature, 35 to 400 mV at the gain where the window ends. Nothing in the VCO's bias follows temperature: its tail current is set by VDD over an rppd resistor, whose coefficient is small, and the varactors' bias taps are fixed fractions of VDD. The coil model of the other benches holds Q = 10 at every temperature, so no bench had seen the amplitude's move.

Fix, not built: a varactor bias or a bank trim that follows temperature so that the band's frequency holds, or a window narrow enough for the drift; and a VCO tail current that follows the coil's loss, or an amplitude loop, so that the swing and the stress hold over temperature. Then the coil model takes its coefficient at every corner. Until then the rows vco_drift and vco_drift_stress stand in `signoff/pending`, and the logic's window check after a lock-wait time-out re-steps the band once lock has been lost.
