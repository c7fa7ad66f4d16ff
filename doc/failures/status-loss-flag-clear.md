# Loss flags not cleared by the restart that ends the loss

ref_lost was set in the bus-clock domain while the reference beat was missing or the fb alarm was high, and a restart cleared it only in the pclk cycle of the write, with the set taking priority. After a reference loss in lock the fb alarm stays set until the sequencer passes through off, which is some ref_clk cycles after the restart reaches it, so the clear always met a live alarm. The part relocked, but the status read ref_lost = 1 and locked = 0 from 300 ns after the write on, because locked was also masked by ref_lost. ref_lost had no other clear, and lost only followed the sequencer's flag, so a disable and enable forgot it.

The fix keeps each loss flag in the bus-clock domain. lost and ref_lost are written one to clear in the status register, and a set still wins while its cause lasts. A restart written during the loss is kept and clears the flag when the cause ends. locked is masked only while the reference alarm is live. The logic cases ref_back_restart, ref_lost_clear and lock_lost_clear failed on the old register block and pass on the new one.
