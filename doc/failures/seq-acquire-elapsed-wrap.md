# Acquisition after a window re-step can never succeed once 255 cycles have passed

In acquire, the sequencer counts the cycles since the loop closed in the 8-bit `elapsed`, which stops at 255, and requires `elapsed + 8'd1 >= 8'(ACQUIRE_MIN_CYCLES)` with two exact counts in a row. The sum is 8 bits wide, so at 255 it wraps to 0 and the condition fails for good. A loop that needs more than four windows to give two exact counts therefore runs out of its 8 windows and ends in fail although it is locked.

This happens after a window re-step, where vtune starts at the rail. With every band 10 MHz above the plant's default (band 8 at 3.997 GHz), band 8 counted 256 once in the band search and was cleared, band 7 put vtune above the window, and band 8 again gave counts of 128 from the third window on, while elapsed had already stopped at 255. The sequencer went to fail 22 µs after reset (cocotb on Icarus, default plant with the bands shifted).

The sequencer now compares `elapsed >= 8'(ACQUIRE_MIN_CYCLES - 1)`, which does not wrap. The logic case window_restep_late holds this band plan: it ended in fail (state 18, not locked 60 µs after reset) on the old comparison and locks at band 8 with vtune inside the window on the new one (logic bench, `signoff sim` at tt, 17 cases, no failure).
