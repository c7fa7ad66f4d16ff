# CI past its time

The clean-clone CI run of commit 80f9188 took 129.6 min of wall time and 567 CPU min, past the 120 min that a CI run may take. It added the release state calibration, the relock count from the wake request and the ref_return bench at three corners, about 25 CPU min a corner, and a further ref_return run at ss ran beside it on the same machine. The ref_return rows are now judged at tt only, and ss and ff are run with `signoff sim` outside CI.

The next clean-clone run, of commit 3c9e3d9, took 52 min and 212 CPU min on a faster 8-core machine, but its load averaged 4.0 busy cores of 8. `signoff run -j 4` ran at most four benches at once, and with the loop run holding one of them for most of the run, ref_return started only when the loop ended. The loop bench took 2397 s of CPU there against 4448 s on the machine of the earlier runs, so machines differ by about 1.8 times and the plan must hold on the slower one.

The main sign-off now runs with a job count of the machine's cores less two (6 on 8 cores). The loop run keeps a core to itself, and the other benches, two ngspice runs each at most, fill the rest.

Earlier steps kept the CPU time down. Aiming the faults at short benches (pump_sign, the cp bench's own rows and the logic bench) took the fault stage from 25.5 min, when it reran the cycles and model benches, to 171 s (CI run of 7c5ed5a). A secant bracket on shorter trim readings, four or five runs against nine, brought the whole run from 441 to 382 CPU min (9a84f6c). Three static phase error runs a level against four would have saved about 6 min, but moved the figures by up to 4.5 ps, so the four runs stay.
