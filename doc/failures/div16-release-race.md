# div16_tspc: reset release racing the clock

The reset was first released by a third synchroniser flop on the falling clk edge, so that stage 1 would leave reset while its clock was low. That flop sampled a rising-edge flop only half a period later. At ss the sample arrived with the edge, the flop hung near mid-rail for about 300 ps, and the slow release edge partly discharged q1 to 0.7 V during the next clock high phase.

The toggle stage now also holds node a high in reset and blocks its input pull-down. Every node then sits in the state a rising edge has just produced, in either clock phase, so a release during clock high causes no toggle and the first toggle is always the next rising edge. The synchroniser is two rising-edge flops with a whole period between them, and the falling-edge flop was removed. The release flops of stages 2 and 4 were moved to the rising edge of their own clocks for the same reason.

A TSPC flop output floats while its clock is low, and the first release net (rn1) was at first driven straight from one. Clock coupling pulled it down to 0.6 V at ss and 2.4 GHz, and q1 stalled at mid-rail. Every release net is now driven by a static inverter.
