# First feedback edge late after wake at ss

realign releases the divider and PFD resets 56 to 105 ps after a rising ref2x edge, so that the PFD's first comparison is the next ref2x edge 8 ns later. The divider then needs 8.16 ns at ff and 8.55 ns at ss from its release to its first fb edge (the div2_cml release, cml2cmos and 16 clk edges of div16_tspc), so the first fb edge lands 272 ps late at ff and 804 ps late at ss, against the ±0.3 ns budget of the wake sequence.

No fix is in yet. ref2x has no earlier edge to release from, so the divider's release latency must come under 8 ns less the release delay at every corner, for example by releasing div16_tspc a stage ahead of the count. The item stays open in `signoff/pending`.
