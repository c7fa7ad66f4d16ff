# VCO does not start in band 0

The first cut of the oscillator decayed in band 0 at the low end of the control range, while band 15 ran. Band 0 has every bank switch on and the lowest frequency, so the tank resistance there was only about 150 ohm differential. The coil alone gives less than 200 ohm at 3.7 GHz once the wire from the tank to the coil is added, because that wire sits in series with the 1.5 ohm of each coil half. The pair, 32 um wide at 2 mA a side, gave only 13 mS of transconductance (gm/Id near 7) against the 12 mS that band 0 needs.

The pair was widened to 96 um, which gives gm - gds of about 18 mS at the same tail current, and the tank-to-coil wire estimate was set to 0.5 ohm. Band 0 now settles at about 0.4 V differential peak at tt, and every band starts at ss.
