# A time-out after cal_done ends in cal_fail

A relock or lock wait that timed out after cal_done could end in cal_fail. In the logic cases standby_holdover_duty_5us and standby_holdover_duty_20us the part locks, the reference stops, standby is written while it is away, and the reference comes back at 48 % duty. After 5 or 20 µs of standby the wake ran through states 14, 15, 16 and 17. The kept trim left every comparison outside the window, and the relock timed out 625 cycles after the release. Because the standby had ended the return, the time-out led into lock wait (state 10), which neither reads the window nor trims, and that timed out into fail (state 18) with status 0x1e. The part stayed there until the host wrote a restart. The same return without the standby relocks through the duty trim (case relock_duty_48). A loss of lock with the reference present ended the same way. In case drift_band the oscillator falls 40 MHz in 20 µs, lock is lost after 33.1 MHz with vtune at 0.93 V, and the lock wait timed out into fail at band 8 with status 0x1a, although band 9 needs 0.67 V.

Only the relock after a reference return led to the window check. The relock after any other wake went into lock wait, and a lock wait that timed out always went to fail.

After cal_done, a relock or lock wait that times out now strobes the window comparators. With vtune outside the window the band steps by one toward the centre and acquisition repeats, at most twice, and with vtune inside it the duty trim runs again from code 0. The relock after a reference return keeps its band search in place of the band steps. A second lock wait time-out without a lock between, or the limits of the window check, end in fail. Before cal_done a lock wait time-out still ends in fail.

The two standby cases now read the window inside 10.08 µs after the wake's release, trim to code 0x12 and lock 16.89 µs after the wake in the kept band with cal_fail clear. drift_band locks at band 9 with vtune inside the window and no band search. In drift_past_bands the oscillator falls 150 MHz in 15 µs, bands 9 and 10 are tried and the part fails with status 0x1a. On the old sequencer it failed at band 8 without a step. The cases no_band, band15_slow and count_read still end in cal_fail before cal_done.
