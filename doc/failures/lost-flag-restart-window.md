# lost set again after a restart

The bus-clock domain cleared lost at a restart write whenever the status snapshot in hand showed no loss. A loss of lock that reached the sequencer within one snapshot round trip before the write was carried by a snapshot that arrived after it, so lost was set again after the restart had cleared it, and it stayed set through the whole new cold lock. The logic case lost_before_restart, which writes the restart as soon as the sequencer sets its lost flag, read lost = 1 at every read from 0.2 µs after the write to the relock.

The snapshot now carries the restart toggle as the sequencer last saw it in off. A restart's clear of lost and ref_lost is kept until a snapshot with the current toggle arrives, and snapshots older than that do not set lost. The case reads lost = 0 throughout.
