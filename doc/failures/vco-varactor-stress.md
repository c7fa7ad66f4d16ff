# Varactor gate stress with vtune at a rail

The pump can drive vtune to ground while the VCO runs. An inversion-mode varactor then has its channel at 0 V and its gate at the bias tap plus the swing coupled from the tank, so the top group (tap at 0.95 of VDD, 0.27 V of gate swing) read 1.47 V at ff, band 15, and the middle group 1.35 V. Inside the control range the same gates never exceeded the limit, which is why the first bench, which read stress only at 0.3 V and VDD − 0.3 V, missed it.

Lowering the taps alone brings every gate under 1.3 V, but the top group then stops tuning below the top of the window and the gain there falls to about 30 MHz/V. A PMOS varactor with its well on vtune does not help either, because its accumulation edge lies about 0.85 V above vtune in this kit (p+ gate over n-well), higher than the 0.35 V inversion edge of the NMOS.

The top group now has a varactor larger than its coupling cap (16 µm by 1 µm against 10.5 µm by 10.5 µm), which cuts its gate swing to about 0.16 V, so its tap can stay at 0.885 of VDD and its gain still reaches the top of the window. The other taps moved down to 0.66 and 0.52 of VDD, and the two lower groups grew to refill the bottom of the window. The worst gate now reads 1.275 V at ff, band 15, vtune 0, and the bank switches (1.278 V) set the stress figure as before.
