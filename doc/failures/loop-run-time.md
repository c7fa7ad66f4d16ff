# loop: whole transistor loop too slow to settle within 30 minutes

A 20 ns slice of the whole transistor loop at tt (527 MOS devices, 5 ps largest step, 50 steps a VCO cycle) took 200 s of CPU, about 5.3 s per nanosecond. The loop needs about 1.5 us after a 1.3 ns phase step to bring the pair-mean drift under 10 ps, which is about 2.3 hours.
Each PSP device costs about 9 us a Newton iteration here, and the run takes three iterations a time point, so the cost follows the device count and the step.
A 10 ps largest step brought the slice to 132 s (3.4 s per nanosecond, about 8.5 ps a step on average). It shifts the simulated VCO frequency by about -0.5 % through the trapezoidal phase error, so the loop and cycles benches find their lock point at the same step. A 20 ps step gave no further gain, because the truncation error then sets the step.
The settled run is kept as `make loop` outside CI. The CI bench runs the first 200 ns of the same loop, which shows the start error and the power, and its final-error and drift rows stay open.
The settled run, 1.64 us after the first comparison at a 10 ps step, took 4358 s of CPU for its main transient.
