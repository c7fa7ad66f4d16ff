# A standby during a reference return spoils the wake

The relock after a reference return times out 625 cycles after the first return, on a timer that a further loss does not restart. A standby taken in that relock left the timer running, so the relock after the wake inherited whatever the standby had left of it. After 20 µs of standby the wake's relock timed out at once, set lost without a loss of lock and ran the window check and the duty trim again. The logic case standby_relock_20us locked 6.92 µs after the wake with lost set. A standby written while the reference was away was not taken in holdover at all. The return first released hold and the dividers for a relock and took the standby only there (case standby_holdover_5us).

A standby taken in holdover or in the relock after a return now ends the return. Holdover takes the standby directly, standby clears the fb alarm, and the wake waits until that clear has reached the sequencer, so that a stale alarm does not send the wake back to holdover. The relock after the wake times out 625 cycles after its own release. The three standby cases relock about 1.0 µs after the wake with the kept codes and lost clear.
