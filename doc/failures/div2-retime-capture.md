# div2_retime: late capture puts the release in the runt window

div2_retime's master latch takes rstb, a CMOS level from realign, on its data pair while ckp is high. The master is four mirror units with 2 kΩ loads, and from a rstb edge to the crossing of ap and an it took about 126 ps at ss. When rstb arrives late in the master's open half, ap is still moving as the slave opens, and the slave passes it on late. The release then lands anywhere up to about 100 ps after its designed phase, and beyond about 80 ps at ss it reaches div2_core's runt window.

The realign_phases bench at ss (`signoff sim` on commit c6b5f5e, code 1) showed it over the source phase. From 253° to 270° the first fb edge came 1367.9 to 1610.1 ps after its ref2x edge, against 872.7 ps at 251.7° and 1109.1 ps at 271.4°, so about 18° of tank phase (12 ps) add 500 or 750 ps, and realign_error misses at every code. The delay sweep of the same run placed the runt window 119.5° from the release as designed (release_margin met), so the designed phase is right and only the capture is at fault. The run was stopped after code 1.

It is not fixed. A second master-slave pair after the first would give a late first slave a whole cycle to settle before the release is passed on, at the cost of one VCO cycle of latency and about 8 fF more load on each tank node. A faster master (more current and a lower load) would only narrow the phase range.
