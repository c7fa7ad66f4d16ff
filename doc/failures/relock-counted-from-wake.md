# Relock over its limit once counted from the wake request

The model counted relock as the VCO start, a 100 ns replica wait and one comparison, followed by the settling from a ±0.3 ns realignment. The logic does not wait for the VCO start. It waits 13 ref_clk cycles with en high and 7 with hold released before it raises wake, the standby bit's synchroniser and the registered wake output add 4 cycles, and realign takes up to three ref2x periods to its release. The first comparison therefore comes 0.416 µs after the wake request, where the model had 0.16 to 0.19 µs. With the realignment error that the wake bench measured at ss (+922 ps, one VCO start phase, release code 1) the loop needs 1.93 µs more to settle within 10 ps, and relock at ss reads 2.344 µs against 2 µs (`signoff sim` of the model bench at ss on commit f573470).

No fix is in yet. The relock figure at ss stays under 2 µs for a realignment error up to about ±0.49 ns (1.648 µs at +250 ps, 2.016 µs at +500 ps, from the same run's parameters), so the calibrated release state, which leaves about ±250 ps, brings it back under the limit once the wake bench's phase sweep at the calibrated code replaces the single-phase figures in `model/realign_errors.csv`. Cutting the wake waits to what the worst corner needs shortens it by 16 ns a cycle.
