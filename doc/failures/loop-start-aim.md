# Whole transistor loop started up to 280 ps later than asked

The loop bench asked for a first comparison 1.10 ns late and got 1274 ps in the clean-clone CI run of d7037e9 and 1279 ps on the next commit (`signoff sim` of loop at tt). Its pair-mean drift after 1.35 µs was 10.96 and 10.03 ps against the 10 ps limit, and the drift scales with the start error.

Cause: the releases came from a timing run that let the dividers go at 12 ns and took the delay to the first fb edge from there. In the loop deck the dividers leave reset about 19 ns later, at another phase of the oscillator and further from its start-up, so the delay that the timing run measured did not hold there; the two runs were not compared edge by edge.

Fix: the bench now runs the loop deck itself, with its own releases, up to the first fb edge (the aim run), and moves the reference source by the miss. Before the pfd acts the oscillator and dividers do not see the reference, so the fb edge stays where the aim run put it and the first comparison lands at the asked 1.03 ns, just above the 1000 ps of the start row. The aim run replaces the timing run and costs about the same. In its first run at tt the fb edge landed 0.3 ps from the aim.
