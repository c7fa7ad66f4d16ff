# The fb count after a calibrated cold lock reads 111

The sequencer reports the fb count of the last 64-cycle window that ended in a counting state. The window runs freely, so a window that began in wake hold, with the dividers held and fb stopped, and ended in relock or locked was reported with the missing cycles. Once the release calibration ended cold lock with a release and a relock of about 0.7 µs, the count read 1 µs after lock came from such a window. The logic cases cold_50, cold_40 and cold_60 read 111 over the bus where 128 ± 1 is expected.

The count window now restarts when the wake release ends, together with the count re-base, so every reported count lies wholly after a divider release. The three cases read 128 again.
