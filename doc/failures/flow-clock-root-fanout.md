# pll_ctrl flow: pclk tree root over the fanout limit

The first flow run placed buffers every 100 µm along the clock trees (CTS_BUF_DISTANCE). The pclk tree of the 280 µm core then had no buffer between its root and the sixteen buffers of its fourth level, so `clkbuf_0_pclk` drove a fanout of 16 against the Liberty limit of 8. The final report listed it as the only fanout violator. Routing was clean and both corners met setup and hold (0.117 ns and 0.086 ns), so the slack figures did not show it.

The fix sets CTS_BUF_DISTANCE to 50 µm, which puts buffers on the upper levels of every tree. The clock tree report then has no slew, capacitance or fanout violator, and the flow bench prints the count of these violators as `drv_violations` so that a return shows.
