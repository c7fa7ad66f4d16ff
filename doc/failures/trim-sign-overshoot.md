# Trim polarity check read the SAR's first trial

The first polarity check compared the duty difference at code 0 with the SAR's first trial, magnitude 64 with the first reading's sign. At ss the trim step is about 24 ps an edge, so that trial moves the rising-falling difference by about 3.1 ns, and from the 1.45 ns of a 60 % reference it overshoots to a larger magnitude of the other sign. The check read 0 there although the polarity was right.

The check now takes one trim step from zero with the first reading's sign, which can only shrink the difference when the sign is right and grow it when it is wrong. The spur bench reads that code beside the SAR, and the unit tests hold a case with the ss step size.
