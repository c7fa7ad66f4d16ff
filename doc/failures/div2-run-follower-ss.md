# div2_cml: run switches driven from a follower

The retimed release drives div2_core's run switches from runp, which at CML levels never falls far enough to turn an NMOS switch off. The first drive was one NMOS source follower from runp into runl, biased at four mirror units (0.2 mA). With its source near 0.5 V the follower carries body effect, and at ss (1.14 V, 105 °C) its gate-source voltage was 0.64 V, so runl rose to only 0.50 V after the release. The run switches passed too little current, mp and mn both stayed within 0.06 V of 1.06 V, and div2_core never toggled. The realign_phases bench at ss found no fb edge after the release at any clock delay (`signoff sim` on commit a751925).

With the follower at one mirror unit (50 µA) and the run switches widened to 60 µm, runl reached 0.62 V at ss and 0.68 V at tt, and div2_core ran. The run switches were still only a few hundred millivolts above threshold, so the clock pairs' common source took several hundred picoseconds to settle after the release, and the first clk pulse from cml2cmos narrowed whenever div2_core's master began to track before it had settled. At ss the first clk pulse was 159 ps wide with no added delay on the retime clock, div16_tspc missed it, and the first fb edge came 500 ps late. The runt window at ss ran from about 350° to 100° of added retime clock delay and covered the release as designed, against 122° to 187° at tt (realign_phases, commit d3059ee, the ss run stopped after its delay sweep).

A PMOS driven by runn now lifts runl to VDD once runp is high, while the follower still gives the first fast part of the rise. The run switches then settle as hard as under the old logic drive, and the first clk pulse at ss was 233 ps wide with no added delay and 255 ps at 109 ps of added delay, against 239 ps in steady state.
