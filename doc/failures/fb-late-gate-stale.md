# A restart written during a reference loss halts again

The dn_late gate in the fb domain ANDs dn_late with lock_armed passed through a synchroniser on fb. Neither has a reset that follows the divider. When the reference stops in lock, dn stays high, so the sampler's dn_late flop holds 1 at the last falling fb edge. If a restart reaches the sequencer within a cycle or two of the reference's return, en and wake fall before fb has clocked the cleared lock_armed through, and fb stops with both at 1. The gate then keeps the alarm high through off and bias, which clear only the alarm flops, and the sequencer halts again in start. The logic case ref_back_restart, with the restart written while the reference was away, ended in halt (state 19, no relock within 60 µs of the restart).

The lock_armed synchroniser is now reset whenever wake is low or the alarm is cleared, so the gate is closed while fb is stopped and opens two fb cycles after a divider release, after dn_late has been refreshed by a falling fb edge. The same case relocks with ref_lost and lost clear.
