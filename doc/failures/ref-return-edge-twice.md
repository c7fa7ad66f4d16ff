# ref_return took each reference edge twice at ss

The ref_return bench places the logic's return steps on the ref_clk edges of a timing run. The run at ss on commit a35f47d read the spacing of the last edges as one period plus a rounding error and took each edge twice, so it released hold four returned cycles early and waited four pump cycles in place of seven. Its return figures do not stand for the logic. With the shorter wait vbp still settled 40.0 ns after the hold release and 45.2 ns before the realign release, no PFD pulse reached the pump, and its loss figures (4.856 ns to hold, -0.860 mV on C1) agreed with the ref_loss bench at ss.

The bench now repeats the last reference period without taking in an edge that lies one period plus rounding back, and fails on ref_clk edges that are not a period apart (commit 606fa64). The test of the schedule covers a spacing that rounds over one period and half-period edges.
