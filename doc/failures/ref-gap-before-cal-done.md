# A reference gap before cal_done halts the part

Before cal_done a reference alarm sent the sequencer to its halt state, which only a restart or a disable and enable left. A gap of a few reference pulses during the band search, the duty trim or a release trial therefore stopped the part with cal_done and cal_fail both 0, so the sampling clock stayed unlocked until the host noticed. The release calibration moved cal_done about 9 µs later in cold lock and widened the window. The logic cases ref_gap_band, ref_gap_trim and ref_gap_release (seven missing pulses) each stopped in state 19.

The halt state is now the reference wait. It waits, as holdover does, until the fb domain has seen 4 consecutive reference cycles, and then enters the bias wait, which clears the fb alarm, so the whole calibration runs again without the host. The three cases lock 23.6 to 25.8 µs after the gap.
