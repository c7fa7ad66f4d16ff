# Model bench decks without an operating point at slow and cold

At ss devices, −40 C and 1.14 V with worst-case passives (ss_cold), the model bench stopped before its first figure. The oscillator run of band 8 at mid-range failed its operating point ("timestep too small" after gmin stepping, source stepping and the transient operating point had each failed), and the same oscillator deck stopped the relock block runs of realign_phases there. Once that deck ran, the reference path's edge deck failed in the same way.

Both decks ran their flops out of reset from the first instant. The oscillator deck tied div16_tspc's rstb to en, and the edge deck tied the PFD's rstb to VDD. A TSPC flop's output floats while its clock rests, and at slow and cold the leakage that otherwise ties such a node is too small for the solver, so the operating point has no well-conditioned solution. The same deck without div16_tspc converged, and holding the flops in reset converged with plain gmin stepping. Forcing clk2g to either rail, a start tilt on div2_cml's outputs, and a transient operating point with a 1 ns or 10 ps step did not help. A 1 TΩ shunt on every node (`.option rshunt`) converged it too, but the reset adds no element. The edge deck without the PFD failed as well, so its reference path is also close to singular there, and the held PFD is what lets the whole deck converge.

Both decks now hold their flops in reset through the operating point, as the loop's sequencer does, and release them 0.2 ns into the run, long before any figure is read. The circuit is unchanged. The divider's first fb edge then comes 8.0 to 8.4 ns into the run, and the impulse-sensitivity run, which ends at 19 ns, keeps two fb rising edges for its slew. At ff devices with worst-case passives the run with the reset read the same lock point gain, 204.6 MHz/V, and bandwidth, 2.69 MHz, as the run before it.
