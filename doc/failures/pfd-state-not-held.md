# pfd: flop state lost when the clock falls

The first closed loop drove vtune the wrong way from a 1.5 ns late feedback edge, and the phase error grew every cycle.
The flop's output node was the NAND of the clock and the armed node, so it returned high as soon as the clock fell. up therefore ended with the 1.4 ns ref2x pulse, while dn followed the 4 ns high phase of fb and no reset came. Beyond about 1.4 ns of error the net pump charge had the wrong sign.
The zero-offset PFD bench and the static phase error search could not show this, because both inputs were high together there.
A third stage now holds the state until the reset clears it, and the reset opens that stage's pull-up so it clears without a fight. The PFD bench now also drives fb 3 ns late and 0.5 ns early and prints the up and dn widths.
The extra stage lengthened the reset pulse to 282 ps at tt, 386 ps at ss and 203 ps at ff, above the 150 to 250 ps target at tt and ss.
