# div2_cml: no headroom for a tail source

The first latches stacked a mirrored tail source, a clock pair, a data pair and the rppd load. The clock
arrives from the tank at a common mode of VDD, so it was AC-coupled and biased near 0.8 V. At that bias the
0.13 µm clock devices needed almost 0.7 V of gate drive, the tail node sat near 0.1 V and the tail source
fell into triode. The latch current dropped to about half and the divider stopped toggling.

The tail source was removed. Each clock pair now has its gate resistors tied to the diode-connected NMOS that
takes ibias, so it is a mirror of that diode and sets the latch current itself. A wide run switch under each
clock pair and a mirrored reset sink on mp and q2p give the reset state, and en gates both.
