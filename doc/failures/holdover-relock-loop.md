# Relock after a holdover never times out on a fast oscillator

With dn_late armed in relock, each relock after a reference loss started its 625-cycle time-out when it was entered. When the oscillator had moved further than vtune can follow during the absence, and moved up, the fb edges ran ahead of ref2x in the relock until dn was still high at a falling fb edge. dn_late then raised the alarm, the sequencer went back to holdover, the reference was present, and the return path started a fresh relock with a fresh time-out. The part cycled between holdover and relock for good and never reached the window check. The logic case relock_band_fast (every band 60 MHz higher during a 100-pulse absence) stayed in relock (state 17, status 0x0c) 60 µs after the loss. An oscillator that moved down did not show it, because a lagging fb leaves the PFD in up and never sets dn_late.

The relock after a loss now times out 625 cycles after the first return, counted by a timer that a further loss does not restart, and goes to the window check, which runs the band search with vtune railed. The case relocks at another band with vtune inside the window.
