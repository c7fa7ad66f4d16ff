Design review
=============

The plan was reviewed before design work by readers who had only the specification, the locked limits and the plan, and each finding was worked through as a concrete failing case. The first nine findings (R1 to R9) were fixed in the plan before any circuit was drawn. The cases C1 to C5 came from a second reading of the plan and are being run against the circuits as they are built. D1 to D9 came from reading the first transistor loop against the parts still to come, hunting faults between blocks in mode changes and at limits. E1 to E13 came from a third reading of the signed-off design, in which the pump and filter were also simulated alone. G1 to G7, H1 and H2 came from a fourth reading, of the wake and holdover design, with a logic bench that the project had not seen. J1 to J5 came from a fifth reading, of the retimed release and the logic's new paths, with the CI run's records and small decks of the dividers at three corners. K1 to K6 came from a sixth reading, of the planned redesign of div2_cml's release (tail sources under the clock pairs, a reset current steered by rel[0], two retime pairs, reset_en and a 16-step release code), with the netlists, the sequencer and realign_phases as landed. It ran no simulation, and its figures marked as estimates are hand calculations. K3 and K4 were checked with the model's relock code on the block figures that realign_phases printed in the clean-clone CI run of 97602fd. The redesign is not built, so K1 to K6 are open. A finding stays open until the test or run in its last column exists and passes. Where that run is not built yet, the row in ``signoff/pending`` that stands for it is named.

.. list-table::
   :header-rows: 1
   :widths: 5 30 8 27 30

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 40 % duty reference puts every comparison 0.8 ns off, so a 300 ps window never sees 64 in a row and duty trim never starts. A trim MSB trial would then trip loss of lock.
     - serious
     - Acquisition is judged by the exact feedback count after a 2 µs settle. Window lock is used only after trim, loss of lock is masked during trim, the lock wait times out into cal_fail, and trim moves both edges by equal and opposite amounts.
     - refbuf_trim moves both edges (``refbuf_trim`` block bench, mean shift printed). Logic cases ``cold_40`` and ``cold_60`` reach locked, the ``model`` bench gives cold lock, and the ``spur`` rows run at 40 % and 60 % duty with the code that the SAR finds.
   * - R2
     - Band search accepts band k at 3.962 GHz, which spans only ±36 MHz, so vtune rails without cal_fail. Where it locks, the VCO gain and the bandwidth fall too low at ss.
     - serious
     - vtune_window comparators at 0.35·VDD and 0.65·VDD step the band toward the centre twice at most, then cal_fail. Bank overlap 50 % at tt, and the VCO gain stays within 120 to 190 MHz/V inside the window.
     - ``vco_tune`` prints the gain of every band and the overlap at every corner. The ``vtune_window`` block bench prints the trip points at every corner, logic case ``window_restep`` takes band k+1 at 4.002 GHz through the re-step, and the bandwidth and phase-margin rows of the ``model`` bench run at every corner, the margin at the lock point and at both window ends (there the gain is extrapolated from three oscillator runs within 0.1 V of mid-range).
   * - R3
     - Slow passives, 210 MHz/V, the PFD's sampling delay and the varactor load on vtune leave 47 to 49° of phase margin.
     - serious
     - Filter of 4.0 kΩ, 130 pF, 5 pF, 1.5 kΩ and 2 pF. The model carries the sampling delay, the measured vtune load and the pump tolerance.
     - The filter is in ``lpf``. The phase margin and bandwidth rows of the ``model`` bench at every corner, and its unit test on a loop of known margin.
   * - R4
     - Divider release by the untrimmed clock, a divide-by-2 without reset and floating C2 and C3 in standby give a relock of 1.9 to 2.5 µs at ss.
     - serious
     - A flop clocked by ref2x releases both divider resets, div2_cml has a reset state, and the pump buffer holds vc at C1's voltage in standby.
     - The div2_cml reset is exercised by the ``cml2cmos`` block bench. realign is built and the ``wake`` bench runs the release at ss and ff. The first fb edge lands 804 ps late at ss and 272 ps at ff, outside the ±0.3 ns budget at ss, which stays in ``signoff/pending`` (``realign``). The relock row of the ``model`` bench takes the standby droop through the real hold path.
   * - R5
     - A reference that stops after lock leaves the pump on one side, so vtune reaches the rail with locked still set.
     - serious
     - A reference watchdog in the feedback domain disables the pump, drops locked and sets ref_lost. A lock-wait time-out sets cal_fail.
     - Logic cases ``ref_stop_locked``, ``band15_slow``, ``no_band`` and ``no_ref_reset``, and the reset test for unknown outputs.
   * - R6
     - An off bank switch whose node is pulled to VDD sees 1.4 to 1.7 V between gate and drain.
     - serious
     - Off-state nodes are pulled to vpreset, and the varactor is AC-coupled with split DC bias.
     - ``vco_stress`` row from ``vco_tune`` at every corner, bands 0 and 15.
   * - R7
     - A trim step that shrinks to 40 ps at ff cannot cover the 1.6 ns that a 40/60 reference needs, and the held-phase rows would read the trim residual.
     - serious
     - 8-bit trim, step 10 to 25 ps, range at least ±1.8 ns at every corner. Drift is judged on rising and falling pair means.
     - ``loop`` and ``settle`` print drift on pair means. The ``spur`` bench prints trim step and range at every corner and both duties.
   * - R8
     - Kit flip-flops give a reset pulse over 400 ps, and with 10 % pump mismatch the static phase error passes 40 ps.
     - serious
     - PFD of custom TSPC flops with an inverter-chain reset delay, pump matched within 5 %.
     - ``pfd_cp`` prints the reset pulse and the static phase error at every corner and over 20 mismatch samples.
   * - R9
     - The bench list undercounted CI time (40 to 45 min against 30).
     - minor
     - Lean block runs per bench, the loop bench timed on a 20 ns slice before it is fixed, faults aimed at short benches.
     - CI run with each bench's CPU time recorded in the design manual (``doc/manual.md``, benches and run time).
   * - C1
     - A window flag of "up and dn both low 300 ps after ref2x" passes a 3 ns early feedback edge and fails a good lock when the reset pulse is 250 ps.
     - serious
     - The sampler will judge fb itself at ref2x plus a window W (fb high) and fb delayed by W (low), with W above the static error plus trim residual, for both reference halves.
     - The ``sampler`` block bench gives the decisions for early, late and in-window fb edges and the window W at every corner.
   * - C2
     - In standby ref2x keeps setting UP while fb is stopped, so an early first fb edge after wake is read as 7.7 ns late and the loop slips a cycle.
     - serious
     - The PFD has a reset input (``rstb``) that holds both flops cleared. The loop benches hold it until after a ref2x edge and release the dividers so the first comparison is a clean one.
     - The ``pfd`` block bench releases ``rstb`` and then drives a first fb edge 0.5 ns early and 3 ns late, and prints the up and dn widths at each corner. The ``realign`` block bench and the ``wake`` bench run the release through realign.
   * - C3
     - A band accepted at -40 °C drifts down by about 20 MHz as the die heats to 105 °C, which asks more of vtune than the window leaves.
     - serious
     - A fixed-band sweep from -40 to 105 °C with the coil's temperature coefficient is needed, with varactor bias compensation or more margin.
     - Rows ``vco_drift`` and ``vco_drift_stress`` on the ``vco_drift`` bench at three corners. Both are missed (``signoff/pending``): the band found cold falls by 23.1 MHz at tt and 38.2 MHz at ss, and with the coil's coefficient the stress at -40 °C at ff reads 1.3277 V. Three attempts at each were run on scratch copies (a tail current proportional to absolute temperature, varactor taps on an rhigh resistor that fall as the die heats, and those taps with a lower top tap, drawn and extracted), and each one that met a row cost another, so none is built (failure note "The band found cold does not hold the lock over temperature", Attempts).
   * - C4
     - An exact feedback count of 128 can read 127 or 129 when the Gray counter changes as ref_clk samples it, so acquisition stalls and lock drops.
     - serious
     - The logic will judge the cumulative count over successive windows and flag only an error of more than one count.
     - ``pll_ctrl`` sums the per-cycle count differences into the window totals, so a Gray count sampled mid-change moves one window by a count and the next back. Logic case ``count_read`` reads the count at ±1.
   * - C5
     - With 40 % overlap the lock voltages of adjacent bands can lie 0.40 V apart, wider than the 0.378 V window, so some dies have no acceptable band.
     - serious
     - Adjacent bands' lock voltages at 4.0 GHz must differ by less than the window width less comparator offsets, at every corner and at the MSB transition.
     - Row ``band_lock_step`` of the project's configuration holds ``vco_tune.lock_step_max_v`` below 0.32 V at every corner. The bank overlap is 50 % or more at every corner, so the steps are 0.23 to 0.27 V.
   * - D1
     - One ``en`` switched the bias together with the VCO, dividers and buffer, so standby starved the pump's hold buffer. vc, C2 and C3 floated for 100 µs at 105 °C, the preset switch leaked C1 toward 0 V, and at wake the bias needed 75 to 165 ns and the VCO tail about 50 ns more, so a release at 100 ns counted div2_cml's free-running oscillation.
     - serious
     - The bias has its own ``bias_en``, high in standby. ``hold`` is the pump's only off switch, and the pump has no ``en``. The wake wait is set from the wake bench at ss.
     - ``bias`` and ``cp`` netlists, and every bench drives ``bias_en``. The standby droop at 105 °C through the real hold path is simulated by the ``model`` bench for the relock row. The ``wake`` bench runs the release at ss and ff.
   * - D2
     - Loss of lock tripped on every standby and wake, because comparisons miss while the ±0.3 ns realignment decays and the cumulative count falls 12 500 short after 100 µs of standby.
     - serious
     - Miss and count checks freeze in standby, the count is re-based at the realign release, and loss is masked until 64 in-window comparisons or the relock time-out.
     - Logic cases ``wake_late`` and ``wake_early`` (100 µs standby, wake at +0.3 and −0.3 ns, lost never set) in the ``logic`` bench.
   * - D3
     - The sign of the duty trim was undefined between circuit, registers and logic. An ordinary sign-magnitude SAR trims a 40 % reference the wrong way to full scale and ends in cal_fail.
     - serious
     - duty7 = 1 delays rising edges of ref_t and advances falling edges, stated in ``doc/blocks.md`` and the register map. The logic takes the sign from its first reading in that sense.
     - Project row ``trim_sign`` of the ``trim`` bench at every corner: the transistor reference path at 40 % and 60 % duty with the first-reading sign and the SAR's first step shrinks the rising-falling difference. Logic cases ``cold_40`` and ``cold_60``, and the logic fault that swaps the trim sign.
   * - D4
     - The top varactor group exceeded 1.3 V with vtune near 0 V and the VCO running (1.37 to 1.47 V at ff).
     - serious
     - The VCO starts only after preset has brought vcap above 0.3·VDD, and reference loss and failure raise hold. The varactor taps now sit at 0.52, 0.66 and 0.885 of VDD, and the top group has a larger varactor behind a smaller coupling cap, so its gate swing is about half (``doc/failures``, varactor stress).
     - ``vco_tune`` reads ``vco_stress`` at vtune = 0 and VDD as well, bands 0 and 15, at every corner.
   * - D5
     - hold parks the pump's source bias, and the replica loop needs about 27 ns at ss, so the first comparisons after wake carry sink current alone.
     - minor
     - hold is released with the PFD still in reset, 100 ns before realign releases the PFD and dividers.
     - Wake order in ``pll_ctrl`` (logic cases ``wake_late`` and ``wake_early``), the ``wake`` bench, and the model's relock.
   * - D6
     - The whole transistor loop costs 2.5 s of CPU a simulated nanosecond, so a settled run is about an hour of CPU.
     - serious
     - The settled run stays in CI at tt, started first on a core of its own, 1.4 µs from a 1.15 ns error with the duty code preset to the value the SAR finds on the reference path.
     - Rows ``lock_typical_start``, ``lock_typical_final``, ``lock_typical_held`` and ``power`` of the ``loop`` bench. The CI wall and CPU times are in the README.
   * - D7
     - When the reference stops at lock, dn stays high and C1 loses 19 to 27 mV before a 4-cycle watchdog reacts, and hold and locked are outputs of the stopped ref_clk domain.
     - serious
     - After lock, dn sampled on the falling fb edge (``dn_late``) raises hold through a gate after the sequencer's hold flop, clears locked and sets ref_lost. The watchdog stays for the states before lock.
     - Logic case ``ref_stop_locked`` (hold within one fb cycle). The ``ref_loss`` bench runs the transistor reference path, PFD, pump, filter and sampler with the hold gate, stops the reference in lock and prints the delay to hold and the move of C1.
   * - D8
     - A reference lost in standby or during wake was never reported, and the status read locked.
     - serious
     - Registers run on the bus clock with synchronisers, and a ref_clk toggle watched there raises ref_lost in every state.
     - Logic cases ``ref_stop_standby`` and ``ref_stop_wake``.
   * - D9
     - locked read 1 through standby and for about 1.1 µs after wake while the phase error was still up to 0.3 ns.
     - serious
     - Standby clears locked and keeps the codes, and 64 in-window comparisons after the release set it again.
     - Logic cases ``wake_late`` and ``wake_early`` check that locked is 0 from standby entry until 64 in-window comparisons after wake.
   * - E1
     - The relock row was met only on a wake that the logic does not make. The model counted the VCO start plus 100 ns and one comparison with a ±0.3 ns realignment and nominal passives, while the logic waits 13 + 7 ref_clk cycles from en to the release and the wake bench measured the first fb edge 804 ps late at ss.
     - serious
     - The model reads the wake waits, the release calibration and the cold-lock waits from the parameters in ``rtl/`` and counts relock from the wake request, through the synchronisers, the registered outputs and realign's three ref2x periods, 0.288 µs to the first comparison with the present waits of 7 and 5 cycles (0.416 µs with the former 13 and 7). It settles from the bounds of the first-edge error over the tank cycle that the model bench measures itself (G1), with the corner's measured filter (``doc/failures``, relock counted from wake).
     - Row ``relock`` of the ``model`` bench at three corners, which prints ``relock_wake_us``, ``realign_code`` and the error it settles from. Unit tests: relock grows by exactly the added cycles with ``WAKE_WAIT_CYCLES``; a missing or garbled parameter fails.
   * - E2
     - The pump's replica loop limit-cycled all the time. With the PFD held in reset, vbp swung 22 to 32 mV peak to peak at 99 to 142 MHz, and the comparisons aliased it onto vtune as a 3.2 mV tone near 10.5 MHz at tt, a spur pair near -31 dBc, which no row read.
     - critical
     - The replica loop's capacitor moved from vbp to VDD to a Miller capacitor from vbp to the replica drain with a zero resistor in series. The dummy buffer, found with 22 to 39° of margin by the same bench, got a larger Miller capacitor and a zero resistor too (``doc/failures``, replica limit cycle).
     - Rows ``replica_margin`` and ``dummy_margin`` of the ``cp_loop`` bench (double-injection loop gain from ``.ac`` at vc of 0.35, 0.5 and 0.65 VDD, three corners). Rows ``loop_tone`` and ``loop_vbp_ripple`` of the ``loop`` bench and ``settle_tone`` and ``vbp_ripple`` of the ``settle`` bench, which read the largest tone of the settled fb edges and vtune and vbp sampled once a comparison.
   * - E3
     - The settle bench's behavioural oscillator did not stand for the loop it replaced: a fixed 0.8 pF load, the model's gain (190 MHz/V at tt against 173 MHz/V at the loop's step) and a 40 ps step. It drifted 14.3 ps at tt where the transistor loop held 8.55 ps.
     - serious
     - Centre frequency, gain and curvature from the lock search's own oscillator runs at the loop's 10 ps step, the VCO's measured vtune load, and a 10 ps step (``doc/failures``, settle behavioural fit).
     - Rows ``lock_start``, ``lock_final``, ``lock_held`` and ``agreement`` of the ``settle`` bench at three corners, which also prints ``tail_error_ps``, the tail of the pair means against the model.
   * - E4
     - No change of divider latency alone can meet the ±0.3 ns realignment. div2_cml's first output edge comes 0.9 to 1.9 input cycles after its release, depending on the phase of the restarted tank, and the wake bench had started the tank at one phase only.
     - serious
     - The release state code of E9. The wake bench restarts the tank with a train of kicks near its thermal noise charge, delayed by quarter periods and of either sign, so four runs cover the tank's cycle at the release (``doc/failures``, wake kick phase).
     - ``wake`` bench at ss and ff over four VCO start phases with the calibrated code. Item ``realign`` in ``signoff/pending`` while any phase misses ±0.3 ns.
   * - E5
     - After a reference loss and its return, a restart written by the host relocked the part, but the status read ref_lost = 1 and locked = 0 from then on, because the fb-domain alarm was still set when the restart's clear arrived and the set won.
     - serious
     - The register block keeps a restart written during the alarm and clears ref_lost and lost once the alarm has ended (``doc/failures``, loss flag clear).
     - Logic case ``ref_back_restart``: loss, restart written while the reference is away, return, then locked = 1 with ref_lost and lost clear. It failed on the old register block (status 0x04 after the relock).
   * - E6
     - One 62.5 MHz pulse missing in lock raised hold, cleared locked and set ref_lost, and the sequencer then halted until the host wrote a restart or a disable and enable.
     - serious
     - After cal_done every reference loss is a holdover. The pump stays held, and once the reference has run 4 consecutive cycles the sequencer joins the wake path at the hold release and relocks without the host (register map, reference loss).
     - Logic cases ``holdover_one_pulse``, ``holdover_100_pulses`` and ``holdover_10us``: hold within one fb period of the first missed edge, then locked = 1, ref_lost = 1 until written one and cal_fail = 0. All three halted on the old sequencer (state 19). The ``ref_return`` bench runs the reference back after a loss in lock through the transistor reference path, PFD, pump, filter, sampler and realign, with the logic's steps at the RTL's cycles, to the first three comparisons after the release (own rows ``ref_return_pfd_pulses`` and ``ref_return_pump_settled``).
   * - E7
     - The flow's input window of the sampler flags assumed they move on ref2x edges, but the sampler retimes them on the falling edge of the trimmed reference, up to 16.8 ns after ref_clk at ss over the trim range.
     - minor
     - early_r, early_f and inwin pass a two-flop synchroniser in the reference domain, and the flow declares their ports asynchronous with a 5 ns bound (``doc/failures``, sampler flag window).
     - The ``sampler`` block bench prints the flag edge against ref_clk over the trim range at each corner. Rows ``flow_violations``, ``flow_setup_slack`` and ``flow_hold_slack``, and the logic cases.
   * - E8
     - R1 includes the hold switch, 6.8 % of R1 at the tt lock point and 15.6 % at ss, while the model held R1 at 4.0 kΩ and the passives at their nominal values.
     - minor
     - The model bench measures R1 with the switch, R3, C1, C2 and C3 on the lpf cell at the corner's lock voltage and uses them wherever the model uses the filter (``doc/failures``, hold switch in R1).
     - Rows ``bandwidth``, ``phase_margin``, ``cold_lock``, ``relock`` and ``jitter`` of the ``model`` bench, which prints the measured values, and the unit test of the filter extraction on a known network.
   * - E9
     - No fixed release state meets ±0.3 ns at both ss and ff. The first fb edge landed 804 ps late at ss and 272 ps late at ff, and a state moves every corner by the same whole VCO cycles.
     - serious
     - div2_cml and div16_tspc release into a state set by rel[2:0], which moves the first fb edge earlier by c − 1 VCO cycles (code 1 is the old state). The logic picks the code at the first fine lock from three trial releases a code with the pump held, each a short standby and wake, read from the sampler's comparisons after the release, and every later wake and holdover uses it (register map, release calibration). A runt first pulse of div2_cml in a narrow window of tank phases is not fixed (``doc/failures``, div2 release runt).
     - Row ``release_step`` of the ``divider_release`` bench (250.0 ps steps, monotone, at three corners). Logic cases ``release_cal_ss``, ``release_cal_ff`` and ``release_manual``, each failing on the sequencer without the calibration. ``wake`` bench at the calibrated code. Items ``realign`` and ``div2_release_runt`` in ``signoff/pending``.
   * - E10
     - The relock budget left out part of the wait: the standby synchroniser, the registered outputs and realign add 3 to 4 ref_clk cycles, so the first comparison comes about 0.40 µs after the wake request.
     - serious
     - Relock is counted from the wake request with the RTL's cycles (E1). The wake bench places en, the hold release and wake at the RTL's waits and fails where the VCO start or the pump bias needs longer than its wait.
     - Row ``relock`` of the ``model`` bench at three corners, and the ``wake`` bench. The waits are cut to 7 and 5 cycles from the wake bench's needs at ss and ff, and the wake bench was then run at the cut waits outside CI with ``signoff sim`` on commit 7bca034. The VCO started 89 ns after en at ss and 37 ns at ff against 112 ns, and the pump recovered 60 and 28 ns after the hold release against 80 ns (datasheet, Wake and realignment).
   * - E11
     - A reference lost in lock and back at 48 % duty left the kept trim's rising and falling comparisons 160 ps either side of their mean against a window of about 100 ps, and one back 1.5 % high needed vtune beyond VDD − 0.3 V. Neither relock reached 64 in-window comparisons, and the two time-outs ended in cal_fail.
     - serious
     - The relock after a return times out 625 cycles after the first return and strobes the window comparators. vtune outside the window starts the band search again and inside it the duty trim, each ending in lock wait, never in cal_fail directly (register map, reference loss).
     - Logic cases ``relock_duty_48`` (relock comparisons 161 ps either side of their mean, window read inside, trim code 0x12) and ``relock_ref_high`` (window read above, band 8 to 10), each ending locked with lost, ref_lost and cal_done set and cal_fail clear, without a host write. Both were written after the fix and were not run on the sequencer before it.
   * - E12
     - ref_lost could be cleared only by a restart, which repeats the whole cold lock, and while it was set the status read locked = 0 even after the loop had relocked.
     - serious
     - lost and ref_lost are write-one-to-clear in the status register, a restart clears them once the alarm has ended, and the locked bit is masked only while the alarm is live (register map, status register).
     - Logic cases ``ref_lost_clear`` and ``lock_lost_clear``, which write zeros, other bits and the flag's own bit, during and after the alarm. Both failed on the old register block.
   * - E13
     - dn_late was armed only in locked, so a pulse missed during a relock raised no hold, and a reference missing one pulse every 1.5 µs could run the relock into its time-out, lock wait and cal_fail.
     - serious
     - dn_late is armed in wake release, relock and locked, and is disarmed while wake is low. The relock after a loss times out 625 cycles after the first return, checks the vtune window and runs the band search or the duty trim again (register map, reference loss, and ``doc/failures``, fb late gate stale and holdover relock loop).
     - Logic cases ``relock_miss`` (a pulse missed in the relock after wake and again in the relock after the return), ``holdover_repeated`` (one pulse missing every 1.5 µs for 10.5 µs), ``relock_band``, ``relock_band_fast`` and ``relock_trim``. Each failed on the old sequencer.
   * - G1
     - The relock row read met at ss while about 7 % of ss wakes miss it. A wake whose tank restarts inside div2_cml's runt window puts the first fb edge 500 to 750 ps late, but the model read its realignment error from a table of wake runs made outside CI, at four phases that missed the runt window and the wrap of the cycle, and tt took the rows of ss and ff.
     - serious
     - The model bench releases realign and the dividers itself at each corner, from a ref2x source, a wake step and an ideal tank at 0, 90, 180 and 270° at the release. It picks the release code from those runs by the search of ``pll_seq`` and settles relock from the bounds over the whole tank cycle, the earliest error plus one VCO cycle and the latest less one. No result is committed, and tt runs its own releases (``doc/failures``, relock from a committed table). The releases run through div2_retime (H1). The one-cycle bound was later refuted by the whole-cycle sweep, and J1 replaces this fix.
     - Row ``relock`` of the ``model`` bench at three corners, which prints the code, the four errors, both bounds and relock, and leaves relock unmeasured where the errors spread over more than one VCO cycle. Unit tests of the search from either side and at each of its ends, of the bound in both orders, and of a missing or garbled release record. The whole-cycle sweeps are the rows of the ``realign_phases`` bench (H1).
   * - G2
     - A 100 ns reference gap before cal_done, during the release calibration's trials, tripped the watchdog, and when the reference returned the sequencer halted with cal_done 0, cal_fail 0 and ref_lost 1 until the host wrote a restart.
     - serious
     - Before cal_done the sequencer waits after a loss until the fb domain has seen 4 consecutive reference cycles, then restarts the calibration from the bias wait, which clears the fb alarm (register map, reference loss).
     - Logic cases ``ref_gap_band``, ``ref_gap_trim`` and ``ref_gap_release``, a gap of seven reference pulses in band count, in the duty trim and in a release trial's read, each ending locked with cal_done and ref_lost set and no host write. Each stopped in state 19 on the old sequencer.
   * - G3
     - A standby written during the relock after a reference return kept the return's time-out running, so after 20 µs of standby the wake's relock timed out at once, set lost without a loss of lock and ran the duty trim again, and the part locked about 6.9 µs after the wake instead of about 1 µs.
     - serious
     - A standby taken in holdover or in its relock ends the return. The fb alarm is cleared in standby, and the wake that follows is an ordinary wake whose relock time-out counts from its own release (register map, reference loss).
     - Logic cases ``standby_holdover_5us`` and ``standby_holdover_20us`` (standby written while the reference is away) and ``standby_relock_20us`` (standby written in the relock after the return), each relocking within 3 µs of the wake with the kept band, trim and release codes and lost clear. On the old sequencer all three failed: the first two released the dividers for a relock before taking the standby, and the two 20 µs cases relocked 6.92 µs after the wake with lost set.
   * - G4
     - No circuit fault moved a row of the model. The pump current fault had been re-aimed at the pump current row of the ``cp`` bench.
     - serious
     - The pump current fault, three times the always-on leg of the pump's input mirror, is aimed at the ``bandwidth`` row of the ``model`` bench again, and that bench is kept short for it (H2).
     - The fault stage of CI. On a patched copy of commit 52ba5bb the model bench at tt reads 778 µA of pump current and a bandwidth of 4.40 MHz against 1.2 to 2.8 MHz, and the row fails (design manual, benches and run time).
   * - G5
     - The wake bench could write a table that the model refused: a run starting at code 1 that moved wrote four rows at each code, and the model's rule for the calibrated code failed on the tie, at tt too, since tt pooled every corner.
     - minor
     - The wake bench prints its first errors and writes no table, and the model reads none (G1).
     - G1's runs.
   * - G6
     - Documented cold-lock and relock figures described an older design: the datasheet gave cold lock 21.7, 19.7 and 19.7 µs and relock 1.31, 1.52 and 1.16 µs where the design then gave 31.26, 29.18 and 29.18 µs and 1.408, 1.504 and 1.176 µs, and logic cases, flow slacks and the pump settle wait were stale as well.
     - minor
     - README and datasheet give one clean-clone CI run's figures, each with its source and bench, and the histories of earlier runs stand in ``doc/failures`` beside the failure that each belongs to.
     - The results table of README and the datasheet, both from the same CI run.
   * - G7
     - A loss of lock with the reference present still ends in cal_fail: the VCO drifts after lock until vtune rails, the lock wait times out, and the part stops until the host restarts it. A slower drift relocks 45 mV inside the rail without reading the window again.
     - moderate
     - After cal_done a lock wait or relock that times out with the reference present runs the window check, so the band steps toward the centre or the duty trim runs again, and cal_fail follows only where those steps are exhausted (J3). The fixed-band temperature sweep (``vco_drift``) shows that, in the band found cold, a lock at an end of the window leaves the control range when the temperature crosses from one end of its range to the other at tt and ss, so the window check's re-step is reached in use.
     - Logic cases ``drift_band`` (locks in the neighbouring band without the host) and ``drift_past_bands`` (ends in cal_fail after two band steps). Row ``vco_drift``, missed at tt and ss (``signoff/pending``).
   * - H1
     - A release retimed through CMOS gates can sit on div2_cml's decision point at one corner. The runt window lies at 110 to 130° of tank phase at ss, about 214° at tt and 267° at ff, while the delay of a CMOS retime path moves the other way round the cycle over corners, so a release centred at tt lands in the window at ss. A sweep of the source phase moves only the capture edge and cannot show it.
     - serious
     - div2_cml is released through div2_retime, a master-slave pair of CML latches of div2_core's own kind clocked by the tank through the same coupling. Its slave opens on the tank phase opposite to the point where div2_core's master closes and drives div2_core's reset steering pairs directly and its run switches through a source follower whose output a PMOS driven by runn lifts to VDD, with no logic gate between. div16_tspc keeps its CMOS release.
     - Row ``release_margin`` of the ``realign_phases`` bench, which sweeps a bench-only delay on div2_retime's clock over one VCO cycle, at three corners. Row ``realign_error`` of the same bench over the tank phase at the calibrated code. Row ``release_step`` of the ``divider_release`` bench on the new circuit. release_margin reads 83.0°, 119.5° and 40.8° at tt, ss and ff, because div2_core's runt window moves round the cycle against the release over corners, and realign_error 116.5 ps at tt, 210.9 ps at ff and a miss at ss, where a late capture in div2_retime's master reaches the window (rows ``release_margin`` and ``realign_error`` and items ``realign`` and ``div2_release_runt`` in ``signoff/pending``, each with its three attempts).
   * - H2
     - A phase sweep in the model bench, 16 phases refined at 1° near the wrap of the cycle, is about 37 releases a corner. As the pump current fault reruns that bench at three corners after the rows, it would put CI at 110 to 135 minutes.
     - serious for CI
     - The model bench takes four tank phases and the one-cycle bound, and each code that the search visits costs four release runs, four at a time. The fine sweeps belong to a bench of their own (``realign_phases``). Since J1 the model bench runs no release trials at all.
     - ``cpu_s`` and ``realign_cpu_s`` printed by the ``model`` bench: 113 to 124 s of CPU for the release runs and 357 to 425 s for the bench at the three corners in ``signoff sim`` on commit 52ba5bb (design manual, cold lock). The fault stage has not been timed in CI since.
   * - J1
     - The relock row read met at ss from a bound that the project's own sweep refutes. The model bench bounded the first error by one VCO cycle around four tank phases (+146.1 and −166.2 ps at code 5) and read 1.304 µs, while realign_phases at ss puts it between −127.8 and +609.6 ps over the cycle, because a runt window of about 17° of the 360 remains. From +609.6 ps the model's relock gives 1.960 µs, and with the 160 ps by which the whole-pll wake bench led the block runs at ss, 2.07 µs.
     - serious
     - realign_phases measures the figures that relock needs at its own corner (the band search's lock point and the window's lowest gain, the pump current, the vtune load, the filter at the lock voltage and the standby droops, with the model bench's own block decks) and settles relock from the latest and the earliest first error of its sweep at the calibrated code. The relock rows read that figure. The model bench keeps bandwidth, phase margin, jitter and cold lock, and runs no release trials. The wake bench's offset is traced in ``doc/failures`` (wake first edge offset): 147.0 of the 172.1 ps at ss and 59.8 of the 67.1 ps at ff came from its untrimmed ref2x alternation, and the wake bench now presets the trimmed duty code. The remaining +25.3 ps at ss and +6.9 ps at ff are product delay, from the doubler's ref2x edge (14 ps at ss) and the PFD's load on fb (11 ps), which single release runs reproduce. realign_phases measures that delay at its corner with a pair of runs, its deck against one with the doubler and the pll's loads, and adds it to every error of its sweep.
     - Rows ``relock`` and ``relock_stretch`` of the ``realign_phases`` bench at three corners, with ``drive_offset_ps`` printed. Unit tests: the latest and the earliest error are taken in either order, relock grows with either, a missing or garbled sweep fails, and the offset pair leaves out a pair with a runt in either order and fails where the pairs disagree.
   * - J2
     - The runt window is set by the ramp of div2_core's clock pair current through the run switches after the release, which takes 0.5 to 4 VCO cycles and moves with the corner, not by the tank. Each latch starts near balance wherever the ramp crosses its regeneration point, 264° of tank phase apart from ff to ss.
     - serious
     - Not built. Once the specification stands the run switches follow en, each clock pair gets a tail source or a reset of at least twice its peak current, and the clear and dump pair is the only release, with a second master-slave pair in div2_retime for the late capture at ss.
     - Rows ``release_margin`` and ``realign_error`` and item ``div2_release_runt`` in ``signoff/pending``, each with its three attempts.
   * - J3
     - A standby taken in holdover with the reference back at another duty ended in cal_fail. The standby cleared the return, the relock time-out led into lock wait, which neither reads the window nor trims, and that timed out into fail with status 0x1e. A loss of lock with the reference present took the same path (G7).
     - serious
     - After cal_done a relock or lock wait that times out runs the window check, with the band steps or the duty trim, and a second lock wait time-out without a lock between ends in fail. Before cal_done a lock wait time-out still ends in fail.
     - Logic cases ``standby_holdover_duty_5us``, ``standby_holdover_duty_20us``, ``drift_band`` and ``drift_past_bands``, each of which fails on the previous sequencer (``doc/failures``, time-out after cal_done), and ``no_band``, ``band15_slow`` and ``count_read``, which still end in cal_fail.
   * - J4
     - CI fitted the slower machine with little room, and its longest run was starved. realign_phases ran four ngspice at once inside each of its jobs, so with six jobs ten ngspice ran at once on 8 cores and the whole transistor loop had 88 % of a core.
     - margin
     - Every bench takes its ngspice runs from one pool of slots shared through file locks, one core each less one, and the whole transistor loop keeps the last core outside the pool. The job count is the core count. realign_phases refines its delay sweep by at most four halvings and its phase sweep by at most three, and the model bench no longer runs release trials.
     - CI wall time, CPU time and mean load with the core count in README. Unit tests: a run waits while every slot is held, and a garbled slot count fails.
   * - J5
     - realign_phases could run at tt, ss and ff alone, because it read the sampler window from a table, and its record ended about 10.4 ns after the release, before the first fb edge at slow and cold (9.99 ns at code 1, later in the runt band). The eight release codes span 1.75 ns, so at slow and cold code 7 still leaves about +0.5 ns.
     - serious at the crossing
     - realign_phases runs the sampler bench's own window search at its corner for the calibration's tie rule, and its record runs to the last first edge that its measurement accepts, half a ref2x period past the compared edge. The code range at slow and cold goes with the release redesign (J2).
     - realign_phases at every corner of the sign-off (``sampler_window_ps`` printed). Item ``crossings`` in ``signoff/pending``. The block benches and realign_phases have run at the four crossing corners (``doc/crossings.md``), where realign_error misses at slow and cold, at fast and hot with low supply and with ss devices and bcs passives, and relock was not read at slow and cold.
   * - K1
     - A tail source under div2_core's clock pairs, with the clock gates biased from the mirror diode as today, has no headroom at ss, 1.14 V, −40 C. At the clock crossing the tail node sits a few tens of mV to 0.1 V where the tail needs about 0.15 V, so the latch runs at about half current, as the first div2_core with a tail did (``doc/failures``, div2 headroom). Raising the bias alone leaves about 90 mV between the tail's and the clock device's saturation, and the stack takes 1.03 to 1.14 V before any clock swing (estimate).
     - serious
     - Not built. The clock gates are biased from a replica of a clock device stacked on a tail replica, the tails are sized for about 0.1 V, and the swing is set near 0.33 V.
     - Open. A reset_hold deck at ss, 1.14 V, −40 C and at ff, 1.26 V, reporting each tail's voltage, and the ``div2_cml`` block bench at the four crossing corners, once the redesign is built. Neither has run. Item ``div2_release_runt`` in ``signoff/pending`` stands for the redesign.
   * - K2
     - A reset current of twice the tail into the 780 Ω loads collapses the held node and brings back a first crossing that moves with the corner. Held at ss, 1.14 V, −40 C in the master's transparent half, the output must sit at VDD − 2S, 0.14 to 0.36 V, against about 0.45 V that the reset stack needs, so the mirror delivers 1.4 to 1.8 times the tail and the held differential at S = 0.5 V is 0.2 V, under half the swing. In the opaque half, where the release is placed, the node falls to 0.1 to 0.2 V, and the master's first crossing after the release takes 70 to 115 ps against a 122.5 ps half cycle at 4.08 GHz (estimate).
     - serious
     - Not built. The reset current goes into the master alone, since the slave follows a held master, its outputs are clamped no lower than VDD − 2S with S near 0.33 V, and the reset source is switched at its mirror gate.
     - Open. A reset_hold deck reading the delivered reset current and the held node's minimum, and the master's first crossing against its clock edge at every corner in ``realign_phases``, once the redesign is built. Neither has run. Item ``div2_release_runt`` in ``signoff/pending`` stands for the redesign.
   * - K3
     - The release code is calibrated once, at cold lock, while the dividers' latency from the release moves by about 1 ns with temperature. At ss, a cold lock at −40 C picks a code for about 10.0 ns of latency, and at 105 C ``realign_phases`` reads +0.87 to +1.11 ns at code 1 against about +2.09 ns at −40 C. After 100 µs of standby the first fb edge of a wake at 105 C then comes about 1 ns early, and relock from 1 ns takes 2.19 µs by the model's relock code at ss, past 2 µs. The design as built has the same fault. The relock figures were computed with the model's relock code on the block figures that ``realign_phases`` printed in the clean-clone CI run of 97602fd.
     - serious
     - Not built. The sequencer keeps the code centred as the temperature moves: it steps the stored code by one at each wake where the first comparisons after the release agree on their sign, with trial releases at standby entry where a step per wake is too slow. Until then the relock row holds only for a code calibrated at the temperature of the wake, as the datasheet states.
     - Open. A run that calibrates at ss, −40 C and releases at ss, 105 C, and the reverse, with relock read from that first error, and a logic case in which the first comparisons stay late over several wakes and the code follows. Neither exists yet. Item ``release_code_temperature`` in ``signoff/pending`` stands for the finding.
   * - K4
     - The relock budget of 1.1 to 1.3 µs does not follow from its own terms. At the realign_error limit of 300 ps the model's relock code gives 1.62 µs at ss, 1.42 µs at tt and 1.31 µs at ff, and 1.3 µs at every corner needs the first error within about ±150 ps (1.29 µs at ss), on the block figures of the CI run of 97602fd.
     - moderate
     - Not built. The budget is restated with these figures, and relock is read from the measured worst errors of ``realign_phases`` at the tracked code of K3.
     - Open. Rows ``relock`` and ``relock_stretch`` of ``realign_phases`` at three corners in CI on the tracked code, after the redesign and K3's change. Item ``release_code_temperature`` in ``signoff/pending`` stands for the finding.
   * - K5
     - ``realign_phases`` will not fall to its planned 15 to 25 min a corner after the redesign. With no runt window the delay sweep still takes about 20 runs and the offset pairs 4, and a binary search over 16 codes at 8 phases each adds 32 to 40 runs, 56 to 64 in all, at about 50 s a run at ff, so 45 to 60 min a corner, while div2_core now switches through the 13 ns before each release.
     - moderate, CI time
     - Built on the present release, ahead of the redesign: the search's codes on the way run at two phases 180° apart and only its last two codes at every phase, only the calibrated code is refined, each run ends at its first fb edge, the delay sweep runs beside the search, and the bench prints its run count beside its CPU time. The release stays near 13 ns, because near 5 ns it moved the runt window's edge by about 4 ps of retime delay at tt.
     - Open. The CI run's wall time in README and ``realign_phases``' CPU time and run count in the design manual's bench table, from the first CI run after the change. Item ``ci_time`` in ``signoff/pending`` stands for the CI time.
   * - K6
     - A second retime pair loads the tank where the tuning margin is least. Each femtofarad on each tank node lowers the top of the range by about 0.75 MHz, the least margin found at the crossings is 36 MHz at the top with ff devices and wcs passives, and a second pair with clock coupling of its own adds about 12 fF, 9 MHz.
     - minor
     - Not built. The second pair shares the first pair's clock coupling.
     - Open. ``vco_tune`` at the four crossing corners after the change. Item ``div2_release_runt`` in ``signoff/pending`` stands for the redesign.
