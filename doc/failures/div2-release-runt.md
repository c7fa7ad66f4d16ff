# div2_cml: runt first pulse after a release near its decision phase

After rstb_div rises, the master latch of div2_cml flips in the first clock phase that is long enough, and the first q2 pulse is a whole input cycle wide only when the release lands well clear of the phase at which that flip moves to the next input cycle. Near that phase the master has only part of a clock phase to flip, q2p rises late while its fall stays on the clock, and the first pulse narrows.

The divider_release_phases bench and a finer sweep of the same deck at ss (code 1, tank 0.175 V a side, 4 ps step, run outside sign-off on commit 41c29e4) showed it. With the tank at 120° at the release, the first q2 pulse was 181 ps wide and did not pass cml2cmos, so div16_tspc counted from the next clk edge and the first fb edge came 8.933 ns after the release instead of about 8.44 ns, 500 ps late. At 105° the pulse was 223 ps wide and passed, but the clki pulse that it made was 166 ps wide, and sync1 rose after clki had fallen, fell on the next edge and rose again, so the count was right with no margin left. From 110 to 125° the first fb edge came 8.930 to 8.940 ns after the release and at 130° 9.176 ns, against 8.444 to 8.673 ns at every other phase of the sweep, so about 25° of the 360° (17 ps of the 250 ps cycle) add 500 or 750 ps. The dividers without the release state inputs, in the same bench, gave 8.933 ns at 120° and 8.926 ns at 130°, so the fault is older than the release state code. Sweeps of the same deck at tt and ff in steps of about 22.5° and then 4° around the step of the first edge found the same fault in narrower windows. At tt the first fb edge came 8.693 ns after the release at 214° against 8.196 ns at 210° and 8.441 ns at 218°, and at ff 8.546 ns at 267° against 8.049 ns at 263° and 8.294 ns at 270°, so each corner has a window of a few degrees there, 500 ps late.

The figures above are of the CMOS release. div2_cml is now released through div2_retime, a CML flop clocked by the tank, so every release meets div2_core at one tank phase. The window remains, wider than with the CMOS release, and it moves round the cycle against that phase over corners: the realign_phases bench places it 83.0° from the release at tt, 119.5° at ss and 40.8° at ff (see `doc/blocks.md`, Retimed release). It is not fixed.
