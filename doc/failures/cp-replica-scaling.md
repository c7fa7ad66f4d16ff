# Pump up and down currents mismatched by 5 %

The replica branch first used one switch of one eighth of the width of the pump switches (1.25 µm and 0.625 µm against 10 µm and 5 µm). The narrow devices have a different threshold, and with vc near VDD − 0.30 V at ss the main source went into triode. The source then ran 5.3 % below the sink, although the error amplifier held the replica drain within 10 mV of vc.

The pump switches are now eight units of the replica switch (m = 8), and the source devices are wider (16 µm a unit) for more headroom. The worst mismatch over 0.30 V to VDD − 0.30 V is 0.5 % at tt, 0.3 % at ss and 0.9 % at ff.
