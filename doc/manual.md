# kalsampleclock design manual

Each analog block is one hand-written SPICE subcircuit in `analog/` with its own testbench in `benches/`. `analog/pll.sp` holds two levels: `pll`, the loop that the loop benches simulate, and `kalsampleclock`, the analog top level with the sampler, the window comparators and realign. The logic is in `rtl/`, its testbench in `tb/`, and the phase-domain model in `model/`. The blocks, their ports and their connections are listed in [Blocks](blocks.md), and the logic's ports, registers and sequence in [pll_ctrl and its registers](registers.md). The design's figures, each with its corner, source and run, are in the [datasheet](datasheet.md), and "CI run" below means the clean-clone CI run that the datasheet names.

## Charge pump

The pump holds three amplifier loops. The replica loop sets the source bias vbp so that the replica drain follows vc, the sink amplifier sets the sink bias vbn so that the sink reference's drain follows vc, and the dummy buffer holds the steering node at vc. Each is compensated by a Miller capacitor with a zero resistor in series (1.9 pF and 3.3 kΩ in the replica and sink loops, 1 pF and 2 kΩ in the buffer). The input mirror's legs and its 50 µA reference sit under cascodes, so every copy works at its reference's drain voltage. The cp_loop bench finds each loop's gain by double injection from two `.ac` runs at vc of 0.35, 0.5 and 0.65 VDD. In the settled loop vbp moves by about 20 mV during each comparison and returns before the next (`doc/lock_transient.png`), and the ripple rows read it 1 ns before each rising ref2x edge. The pump_sign bench runs the pll subcircuit from vtune VDD/2 with one ref2x edge and with one fb edge, and vc and vtune must move the right way by more than 10 mV within 3 ns.

## Loop filter in the model

R1 of the filter is a 3.67 kΩ rppd in series with the hold switch, whose share moves with vcap and corner. The model bench therefore measures the filter at each corner in one small-signal run of the lpf cell at the lock voltage, and the model takes the measured R1, C1, C2, R3 and C3 wherever it uses the filter: bandwidth, phase margin, cold lock, relock, jitter and the step comparison.

## Cold lock

Cold lock reads every wait from the RTL: the bias and start waits, the band settle and counting windows, the acquisition windows and minimum, the re-steps, the trim settle and read, the lock length, and the release calibration at its longest (every code that the search may visit, three trials each). It ends with the relock of the last trial.

## Wake, realignment and relock

On a wake the sequencer raises en, waits WAKE_WAIT_CYCLES (7 ref_clk cycles, 112 ns) for the VCO to start, releases hold, waits PUMP_SETTLE_CYCLES (5 cycles, 80 ns) for the pump's bias loops, and raises wake. realign passes wake through two flops on falling ref2x edges and releases the PFD and the dividers on the next rising edge. div2_cml takes its release through div2_retime, a master-slave pair of CML latches clocked by the tank, so that div2_core starts at a fixed tank phase ([Blocks, Retimed release](blocks.md#retimed-release)). The release state code moves the first fb edge by one VCO cycle a step, and the logic calibrates it at the first fine lock from the sign of trial releases ([pll_ctrl and its registers, Release calibration](registers.md#release-calibration)).

Relock is counted from the wake request. The standby synchroniser, the two waits, the registered wake output and realign's three ref2x periods bring the first comparison 0.288 µs after the request, and the model reads every count from `rtl/`. The release code is calibrated once, at cold lock, and the dividers' latency moves with temperature, so the relock figures hold for a code calibrated at the temperature of the wake ([Design review](design_review.rst), K3, and [datasheet, Lock and relock](datasheet.md#lock-and-relock)).

The realign_phases bench runs realign and the dividers from a tank-like source. A bench-only delay on div2_retime's clock, swept over one VCO cycle, finds div2_core's runt window, where a narrowed first pulse is swallowed and the first fb edge comes 500 to 750 ps late (release_margin). The tank phase at the release is then stepped over the cycle at the code that the model's copy of the logic's search picks (realign_error), with the sampler window W for the search's tie rule measured at the corner by the sampler bench's own window search. The search reads each code it visits at two tank phases 180° apart; where it stops, it reads its last two codes at every 45° step and runs again from the code before its last with the moves left, so a code before those two is taken to score with the sign of its two phases. Only the calibrated code is refined. Each run ends at its first fb edge once the ref2x edge it is compared with has passed, and the delay sweep runs beside the search. The window moves round the cycle against the release over corners, and at ss a late capture in div2_retime's master reaches it ([div2_retime: late capture puts the release in the runt window](failures/div2-retime-capture.md)). The same bench measures, with the model bench's block decks at its own corner, the lock point and the lowest gain inside the vtune window, the pump current, the vtune load, the filter at the lock voltage and the standby droops, and settles relock from the latest and from the earliest first error of its sweep at the calibrated code. The relock rows read the larger.

The sweep's ideal ref2x edge and light fb load leave out a delay of the pll. A pair of runs at 0 and 180° of tank phase therefore compares the sweep's deck with one whose ref2x comes from the doubler on a trimmed reference and whose ref2x and fb carry the PFD, the sampler's inputs and wire. The difference in release delay plus that in the time from the retimed release to the first fb edge is added to every error of the sweep before the code search, so realign_error and relock carry it. The carried delay, the calibrated codes and the errors that relock starts from are given in the [datasheet, Wake and realignment](datasheet.md#wake-and-realignment). The refinement of the two sweeps is capped at four halvings of the delay step and three of the 45° phase step, so a runt costs a bounded number of runs. The release comes on the rising ref2x edge near 13 ns: with the dividers held in reset for 5 ns instead, on a short ref2x pulse for the synchroniser, the first fb errors outside the runt window were the same to 0.1 ps, but the window's lower edge moved from between 181.6 and 182.6 ps of retime delay to between 185.5 and 186.5 ps at tt (a `signoff sim` run of the bench at tt with that release, not committed), while a release near 21 ns put 182.1 ps inside the window, as near 13 ns (three delay runs outside CI). No committed result enters a row.

The wake bench runs the whole pll subcircuit and realign from standby at the RTL's waits, with the trimmed duty code preset, restarts the tank at four phases, and fails where a wait is outlasted. It runs outside CI. Its runs at the cut waits, the offset of their first fb edges against the block runs and the trace of that offset to the untrimmed ref2x alternation and to product delay are given in the datasheet (Wake and realignment) and in the failure note [Wake bench first edge late against the block runs](failures/wake-first-edge-offset.md).

## VCO over temperature

The logic picks the band once, at cold lock, so the band must keep 4.0 GHz inside the control range (0.30 V to VDD − 0.30 V) wherever the temperature goes afterwards. The vco_drift bench runs the extracted VCO with its loads at the corner's process, supply and passives at −40 and at 105 C, with the coil's winding resistance on the temperature coefficient of the kit's aluminium (3.53e-3 per kelvin), finds the band as the logic's search does at −40 C, and moves a lock at either end of the vtune window from one temperature to the other. Its figures are in the [datasheet, VCO over temperature](datasheet.md#vco-over-temperature). The coil model of the other benches keeps its 27 C resistance (`signoff/pending`, coil_tc). The logic's window check after a lock-wait time-out re-steps the band without the host, but only once lock has been lost.

## Jitter and phase noise

The jitter is an estimate from device noise and simulated sensitivities, because ngspice devices are silent in transient. The impulse sensitivity of the tank comes from small charge kicks in one transient, and `.noise` at the cycle's bias points gives the sources. The model bench prints the integrated jitter from 10 kHz to 20 MHz and each source's share, and writes the output phase noise by source to `phase_noise.json` in its run folder, which `doc/plots.py noise` draws as `doc/phase_noise.png`. At tt most of the jitter comes from the pump.

## Settling runs

The whole transistor loop at tt runs inside CI, with the duty code preset to the code that the logic's SAR reaches on the reference path alone. An aim run of the same deck up to the first feedback edge sets the reference so that the first comparison comes about 1.03 ns late, and the run lasts 1.35 µs after it. The model's phase-step response is compared with its rising and falling pair means, with the pump current and vtune load that the same run measures. `doc/lock_transient.png` is drawn from that run, with vbp and the replica drain beside vtune and the phase error.

The settle bench runs the same loop at every corner with a behavioural oscillator and dividers in place of the VCO core, coil and dividers. Its oscillator is the parabola through three oscillator runs at the loop's 10 ps step, loaded by the VCO's measured vtune load.

## Deterministic tones

A noiseless transient shows tones that the reference spur rows do not look at. The loop and settle benches take the fb edge times less the ideal 8 ns grid, and the mean of vtune over each 0.5 ns (two VCO cycles, so that the tank's ripple on vtune does not fold down), over the last 64 comparisons. A quartic that follows the settling tail and the pattern that repeats every reference period are removed from each, and the largest peak of the Hann-windowed spectrum away from the harmonics of 62.5 MHz is the tone. A peak edge deviation A gives a modulation index of 2π · 4.0 GHz · A, and a vtune tone of amplitude A at offset f gives Kvco · A / f. The tone rows hold the larger first sideband to −60 dBc. The benches print the rms deterministic jitter A/√2 that it implies, which is a figure of a noiseless run and not random jitter.

## Reference loss and return

After lock a flop on the falling fb edge samples dn (dn_late) and raises hold through a gate after the sequencer's hold flop, so the pump stops within one fb cycle of a missed reference edge. The ref_loss bench runs the reference path, PFD, pump, filter and sampler on transistors and stops the reference in lock. The ref_return bench runs the same deck on until the reference returns. The logic's return steps come at the RTL's cycles, realign on transistors releases the PFD, and the dividers are a delay measured at the calibrated release code. The ref_return rows are judged at tt only, because CI has no room for the return run at every corner.

## VCO core layout

`layout/vco_core.py` draws the VCO core and its switched bank with klayout.db from the kit's PCells and wires it itself, and `make layout` writes `build/layout/vco.gds` and `doc/vco_layout.png`. The tank is mirrored about the centre line, with the two TopMetal1 buses of outp and outn up the middle, the pair at the bottom, the three varactor groups and the four bank bits in rows above it and the fixed cap across the top. The coil stays the pi model of `analog/coil.sp` outside the cell. `signoff/vco_core.toml` holds the core alone: DRC with the kit's KLayout deck, LVS and capacitance extraction through Magic, the tuning range at three corners, and a layout fault (bank bit 2's gate bar left off its driver) that LVS must refuse. `layout/merge_fingers.py` folds the extracted fingers back into multi-finger devices, and both configurations simulate that netlist. `make test` and `make bench` build the layout first. In the CI run the core passed DRC and LVS. Eighteen small nets of the extraction are rppd bodies that carry only capacitance, and a run with each body split onto its resistor's ends lowered the top of band 15 at ss by 10.7 MHz (`signoff/pending`, vco_float_nets).

## Logic

`pll_ctrl` is synthesised with Yosys and checked for latches, and `make flow` places and routes it with the stock OpenROAD flow scripts on ihp-sg13g2 into `build/flow/`, from the same SystemVerilog that the logic testbench simulates. The constraints clock ref_clk at 62.5 MHz, fb at 125 MHz and pclk at 200 MHz, bound every clock crossing by the shorter of its two periods, and derate cell and net delays by 5 %. The flow repairs and times the kit's slow (1.08 V, 125 C) and fast (1.32 V, −40 C) corners in one run ([pll_ctrl place and route](flow.md)). The logic bench runs the cocotb cases in `tb/` around a behavioural plant on Icarus.

## Benches and run time

The CI run is `.ci/run` in a clean clone with an empty HOME and a copy of the shared documents beside the clone. It runs `make test`: the unit tests, the VCO core's own sign-off, then `signoff run -j 8 -v signoff/kalsampleclock.toml` on an 8-core machine. Each bench writes its own decks and runs ngspice with one thread a run and one folder a run. Every bench takes its ngspice runs from one pool of slots, held as file locks in `build/ngspice_slots`, one core each less one, so the runs at once over all jobs never exceed the cores. signoff starts the loop bench first, and its whole transistor run keeps the last core outside the pool while the other benches share the rest. After the rows, the fault stage applies each planted bug to a copy and reruns its row at every corner, one corner after another. The pump_current_model fault is caught by the bandwidth row (4.13 to 4.38 MHz in the CI run of 4f97a77).

The CPU times below are those of the clean-clone CI run of 4f97a77, whose loop bench took 0.95 times the CPU of that of the CI run of 4115903.

| Bench | What it runs | CPU a corner, CI run of 4f97a77 |
|---|---|---|
| loop | whole transistor loop at tt, 1.35 µs from 1.03 ns late, with its block runs, step comparison and tones | 2229 s, tt only |
| realign_phases | delay sweep and tank-phase sweep of realign and the dividers, four runs at once, the drive offset pair, the sampler window and the block runs for relock | 2296, 3991 and 2000 s (wall 1799, 2322 and 1925 s); in the CI run of 8bb863a, after the change of design review K5, 46, 63 and 44 release runs, 4012, 5418 and 3945 s (wall 2589, 3699 and 2902 s) on a slower host |
| ref_return | ref_loss deck run on through the return, with the release code search, tt only | 852 s, tt only |
| settle | loop with the fitted behavioural oscillator and dividers | 735 to 807 s |
| cycles | ten comparison cycles early and late on transistors | 457 to 559 s |
| model | block runs, with each band read at five points across the vtune window, then the model | 230 to 281 s |
| vco_tune, ref_loss, spur, divider_release, pump_sign | extracted VCO bands, reference loss, steady lock per duty, release codes, one-edge pump sign | 256 to 280, 262 to 270, 149 to 182 a duty, 156 to 165 and 45 to 63 s |
| vco_drift | the band found cold at −40 and 105 C, and the rails of bands 0 and 15 | 115 to 134 s |
| pfd_cp, cp, cp_loop, logic, flow | deck benches of the PFD and pump, RTL cases, OpenROAD flow | not recorded |

The clean-clone CI run of d22a8ce, whose circuits and row benches are those of 4f97a77, gave the same 55 figures. It took 53.2 min of wall time (3193 s) and 357 CPU minutes (21322 s user and 98 s system, 670 % of a core), the spec stage 2795 s and the fault stage 356 s, at a mean 1-minute load of 7.20 over 53 samples on the 8 cores. Its loop bench took 2141 s of CPU, 0.91 times that of the CI run of 4115903, so on a machine 1.8 times slower than that one the run would take about 105 min, past the 100 min aim and inside the 120 min bound (`signoff/pending`, ci_time). realign_phases took 132 of the 357 CPU minutes (2220, 3783 and 1914 s at tt, ss and ff), and at ss its sweep took 2216 s of wall time. In the clean-clone CI run of 4f97a77 the run had taken 54.8 min of wall time and 379 CPU minutes at a mean load of 7.48, with a loop bench of 2229 s. The CI run of b55866c took 99.1 min on a machine whose loop bench took 1.66 times that of 4115903. Against the CI run of 97602fd, four changes moved the figures: the PFD's reset timed by an rppd ramp into NMOS gate oxide, refbuf_trim's ramp switches placed below their resistors, the sampler's window ramp resistor widened from 6 to 8 µm, and the model bench's reading of each band at five points across the vtune window. They moved the rows that the PFD, the trimmed reference, the sampler's window and the VCO gain feed, and the relock row at ss now misses (datasheet, Lock and relock). The history of the CI time is in the failure note [CI past its time](failures/ci-over-time.md).
