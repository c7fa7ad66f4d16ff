# PFD reset pulse too long

The first cut took the AND of up and dn from the output pins, buffered it through two inverters around the rppd and MIM delay, and merged rstb in a NAND before the flop reset gates. The overlap of up and dn came out at 660 ps at tt, far above the 150 to 250 ps target, because every gate in the loop saw a slow edge and the output stages were counted twice.

The fix takes the "both set" condition as a NOR of the two inverted flop states, so the output stages fall out of the loop, and the RC node drives the reset devices of the armed nodes directly. rstb now acts through its own parallel pull-down and a series precharge device, so it adds no gate to the timed path. The overlap is 215 ps at tt in the PFD testbench and 199 ps with the pump as load. The loop is still mostly gate delay, so it spreads from 156 ps at ff to 294 ps at ss alone (145 to 272 ps with the pump), and the ss end stays above the target.
