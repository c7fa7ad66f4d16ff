# div2_cml: retimed release on the wrong tank phase

The first div2_retime flop had its master open while ckn was high and its slave while ckp was high, on the reading that div2_core decides near the rising ckp crossing. The slave then raised runp 100° after the ckp crossing and runl reached the run switches at about 155°, late in the phase in which div2_core's master tracks. The master closes at the falling ckp crossing, so the release sat just ahead of it, which is div2_core's runt window.

The divider_release bench at tt showed it (`signoff sim` on the working tree before commit 7e71386, which holds the fixed circuit; the first version was never committed) as a release state code that moved the wrong way. Code 1 came 253 ps after code 0 instead of 250 ps before it, and release_step read 503.1 ps. The first q2p pulse at code 1 was 216 ps wide and cml2cmos did not pass it.

The clocks of both latches in div2_retime were swapped. The master now follows rstb while ckp is high and the slave passes it on while ckn is high, so runp rises about 100° after the falling ckp crossing and div2_core starts with a whole tracking phase ahead of it. The same bench on the circuit of commit 7e71386 gave steps of 247.2 to 252.8 ps (release_step 2.8 ps).
