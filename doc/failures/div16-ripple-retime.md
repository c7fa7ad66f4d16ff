# div16_tspc: ripple slower than one clk period

The first cut retimed the last ripple stage straight into the clk-domain flop. Each stage with its clock inverter took 120 to 180 ps at tt, so q4 settled about 700 ps after its clk edge and the retime flop caught it one period late. The first fb edge then came on clk edge 17 at 2.0 GHz and on edge 16 at 1.6 GHz, so the count depended on frequency and corner.

The fix samples q4 first with a flop clocked by ck2, which only rises on every other clk edge, so the three-stage ripple behind it has two clk periods. That flop's output then changes a fixed stage-1, inverter and clk-to-q delay after a clk edge and is retimed by the clk flop on the next edge. The count is now the same at every corner and from 1.6 to 2.4 GHz, with one extra clk period of latency that the release delays absorb.
