# CI past its time

The clean-clone CI run of commit 80f9188 took 129.6 min of wall time and 567 CPU min, past the 120 min that a CI run may take. It added the release state calibration, the relock count from the wake request and the ref_return bench at three corners, about 25 CPU min a corner, and a further ref_return run at ss ran beside it on the same machine. The ref_return rows are now judged at tt only, and ss and ff are run with `signoff sim` outside CI.

The next clean-clone run, of commit 3c9e3d9, took 52 min and 212 CPU min on a faster 8-core machine, but its load averaged 4.0 busy cores of 8. `signoff run -j 4` ran at most four benches at once, and with the loop run holding one of them for most of the run, ref_return started only when the loop ended. The loop bench took 2397 s of CPU there against 4448 s on the machine of the earlier runs, so machines differ by about 1.8 times and the plan must hold on the slower one.

The main sign-off now runs with a job count of the machine's cores less two (6 on 8 cores). The loop run keeps a core to itself, and the other benches, two ngspice runs each at most, fill the rest.

Earlier steps kept the CPU time down. Aiming the faults at short benches (pump_sign, the cp bench's own rows and the logic bench) took the fault stage from 25.5 min, when it reran the cycles and model benches, to 171 s (CI run of 7c5ed5a). A secant bracket on shorter trim readings, four or five runs against nine, brought the whole run from 441 to 382 CPU min (9a84f6c). Three static phase error runs a level against four would have saved about 6 min, but moved the figures by up to 4.5 ps, so the four runs stay.

The clean-clone CI run of commit cf00b0a on the CI machine did not finish within its 7200 s. realign_phases at ss had not ended after its 90 minutes, and the stage of faults then ran past the bound. On a machine of the slower kind commit b9828ff, with the same circuits and benches, had taken 102.4 min, with realign_phases at ss the longest path of the spec stage (4518 s of wall time, 95 runs of the release deck). The bench now reads the codes that the search passes on the way at two tank phases 180° apart and only the last two codes at every 45° step, refines the phase at the calibrated code alone, ends each run at its first fb edge once the ref2x edge that it is compared with has passed, and runs the delay sweep beside the code search. With `signoff sim` of the three corners at once on this change, the bench took 46, 63 and 44 runs and 2113, 2531 and 2092 s of wall time at tt, ss and ff, against 52, 95 and 44 runs and 3738, 4518 and 2399 s in the CI run of b9828ff, and gave the same calibrated codes, release_margin, realign_error and relock figures. A single release run at tt ended at 21.1 ns against 25.2 ns and took 83 s of CPU against 106 s. The loop bench also measures the vtune load and the filter beside the whole transistor run instead of after it. The clean-clone CI run of 8bb863a on the slower kind then ended with exit 0 after 117.3 min (spec stage 6138 s, faults 804 s, 786 CPU minutes): realign_phases took 13375 s of CPU against 15948 s, but the other benches took from 7 % less to 45 % more CPU than in the run of b9828ff for the same decks, most of them 12 to 35 % more, so the run kept only 2.7 min inside the bound and the time stays open (ci_time).
