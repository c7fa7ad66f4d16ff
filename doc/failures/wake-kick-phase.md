# Wake bench restarted the tank at one phase only

The wake bench started the noiseless tank with one 0.1 fC kick as en rose. At that moment the pair is not yet on, so the tank is lossy and the kick rings down within a few nanoseconds. The tank then grows some 25 ns later (at ss) from the circuit's own imbalance, a few hundred nanovolts, which is the same in every run. Runs with the kick at 0 and 125 ps, and without it, gave the same tank amplitude and phase to four digits 20 to 40 ns after en (short runs at ss, band 13). Every wake run therefore restarted the tank at one phase, and the oscillator start was timed from a seed far below the tank's thermal noise, which made it long.

The bench now runs a train of 0.1 fC kicks every 4 ns from en through the oscillator wait, about the tank's thermal noise charge. The kicks that meet the growing tank set its phase, so a train delayed by a quarter period turns the restarted tank by a quarter cycle and a train of the other sign by half a cycle. The tank phases 60 to 80 ns after en moved by 90 and 180 degrees in the same short runs.
