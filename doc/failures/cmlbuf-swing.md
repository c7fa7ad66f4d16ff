# cmlbuf: output swing short at 4 GHz

The first cut had 80 ohm loads, a 24 um output pair on a 4.8 mA tail and a 6 um pre-stage on 1.2 mA. It gave 393 mV differential peak-to-peak at tt against the 600 mV needed.
At 4 GHz the 300 fF load has a reactance of about 130 ohm, so an 80 ohm load wastes transimpedance, and neither pair switched fully because the lv NMOS needs about 0.25 V of overdrive at those current densities.
The output loads were raised to about 215 ohm, the output pair widened to 56 um, and the pre-stage given 2.0 mA, 12 um devices and 270 ohm loads.
The output is now close to a sine, and the swing is 810 mV at tt and 714 mV at ss. The output common mode falls to 0.73 V at ss as a result.
