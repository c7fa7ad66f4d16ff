# cmlbuf: enable switch ate the bias headroom

The enable switch was first placed in series between the ibias pin and the diode-connected reference device.
At ss (1.14 V, 105 C) its gate drive over the 0.5 V diode voltage was too small, and the ibias pin had to rise to 1.12 V to pass 50 uA, which the bias generator cannot supply.
The diode now sits directly on the ibias pin, and the tail gates are fed from it through an NMOS pass device that carries no DC current, with a pull-down to vss when en is low.
Note that the 50 uA reference still flows into the diode while the buffer is disabled.
