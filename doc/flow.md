# pll_ctrl place and route

`pll_ctrl` is placed and routed by the stock OpenROAD flow scripts (ORFS) on ihp-sg13g2 with sg13g2_stdcell. The flow reads the same SystemVerilog files as the logic testbench (every `rtl/*.sv`, top `pll_ctrl`) through Yosys's built-in slang reader, and times the slow and fast Liberty corners in one session with a 5 % derate, early and late, on cell and net delays. `flow/run.py` runs the whole flow in `build/flow/pll_ctrl` with two threads and prints its figures. It is the `flow` bench of the project configuration and the `make flow` target.

## Clocks

| Clock | Port | Period | Clocks |
|---|---|---|---|
| ref_clk | ref_clk | 16 ns (62.5 MHz) | sequencer, calibrations, lock detection, the reset synchroniser of the reference domain |
| fb | fb | 8 ns (125 MHz) | fb counter, reference watchdog, dn_late reaction (falling edge) |
| pclk | pclk | 5 ns (200 MHz) | registers, the reference watch of the bus domain |

pclk may run from 20 to 200 MHz, so it is timed at its fastest.

## Crossings

Every crossing goes through a two-flop synchroniser, and the fb count crosses in Gray code. Each pair of clocks carries a `set_max_delay -ignore_clock_latency` bound equal to the shorter of the two periods, with `set_false_path -hold`. The bound keeps the Gray bus within one count and lets the status snapshot settle before its request has passed the synchroniser. No clock groups are declared, so no crossing is left without a bound.

| From | To | Signals | Receiving synchroniser | Bound |
|---|---|---|---|---|
| pclk | ref_clk | control, band, trim, release and lock settings and the restart toggle, all quasi-static, and the status acknowledge | settings_sync, ack_sync | 5 ns |
| ref_clk | pclk | status request with the 33-bit snapshot, which is held until acknowledged, and the reference beat | request_sync2, beat_sync2 | 5 ns |
| fb | ref_clk | 12-bit count in Gray code, alarm | count_sync, alarm_sync | 8 ns |
| ref_clk | fb | reference toggle and lock armed, with alarm clear and wake as asynchronous clears | toggle_sync2, armed_sync2 | 8 ns |
| fb | pclk | alarm | alarm_sync2 | 5 ns |
| sampler, falling edge of the trimmed reference | ref_clk | early_r, early_f, inwin | flag_sync | 5 ns from the port, no hold check |
| rst_n | every domain | asynchronous reset, released through reset_sync in ref_clk and pclk | reset_sync | 5 ns from the port, no removal check |

## Ports

Every input is driven by an sg13g2_buf_4 and every output is loaded with 10 fF. Delays are given against the clock edge at the port.

| Ports | Clock | Delay max / min | Reason |
|---|---|---|---|
| psel, penable, pwrite, paddr, pwdata | pclk | in 1.5 / 0 ns | 30 % of the bus cycle for the host |
| prdata, icp | pclk | out 1.5 / 0 ns | 30 % of the bus cycle for the host |
| early_r, early_f, inwin | ref_clk | in 0.0 ns, 5.0 ns bound, no hold check | asynchronous, see Sampler flags below |
| win_lo, win_hi | ref_clk | in 12.0 / 0.2 ns | the window comparators move them only after the win_en strobe, which this domain raises two cycles before it reads them |
| dn_late | fb, falling | in 1.0 / 0.1 ns | the sampler flop on the falling fb edge |
| bias_en, en, preset, wake, win_en, band, duty, rel | ref_clk | out 8.0 / 0 ns | realign retimes wake on the ref2x edge that follows the falling ref_clk edge |
| hold, locked | fb | out 2.0 / 0 ns | dn_late must reach the pump within half an fb period while ref_clk may be stopped |

The path from dn_late through the alarm gate to hold and locked has 1.0 ns between these delays, and it sets the setup slack.

## Sampler flags

The sampler retimes early_r, early_f and inwin on the falling edge of the trimmed reference. That edge lags the rising ref_clk edge by the reference high time and the falling-edge delay of refbuf_trim, which the duty code sets with the corner. The sampler bench drives the sampler from refbuf_trim at a reference duty of 40 and 60 % and duty codes 0, 64, 127, 128, 192 and 255. It prints the time from the rising ref_clk edge to the retime flop's clock, plus that flop's clock-to-output from its own decision run, on the second reference cycle. Codes 0 and 128 leave the falling edge at its centre, code 127 delays it most and code 255 least, in nearly even steps. The SAR reads the flags at code 0 and then at codes of one sign only, 0 to 127 for a 40 % reference and 128 to 255 for a 60 % one.

The table gives the later of the two clock-to-output delays of the retime flop, which differ by 5 ps at most (sampler bench, commit 3ed416f, at each corner). "No pulse" means that the trim swallows the trimmed pulse, or leaves only a dip that the retime clock does not follow.

Flag edge after the rising ref_clk edge (ns):

| Reference duty | Duty code | Within the SAR's codes | tt | ss | ff |
|---|---|---|---|---|---|
| 40 % | 0 | sign read | 10.81 | 12.02 | 9.82 |
| 40 % | 64 | yes | 12.01 | 13.53 | 10.76 |
| 40 % | 127 | yes | 13.15 | 14.94 | 11.65 |
| 40 % | 128 | no | 10.81 | 12.01 | 9.81 |
| 40 % | 192 | no | 9.55 | 9.49 | 8.84 |
| 40 % | 255 | no | 8.17 | no pulse | 7.82 |
| 60 % | 0 | sign read | 14.05 | 15.28 | 13.03 |
| 60 % | 64 | no | 15.23 | 16.76 | 13.96 |
| 60 % | 127 | no | 16.36 | no pulse | 14.85 |
| 60 % | 128 | yes | 14.04 | 15.28 | 13.03 |
| 60 % | 192 | yes | 12.81 | 13.72 | 12.07 |
| 60 % | 255 | yes | 11.50 | 12.04 | 11.06 |

No input delay against ref_clk holds over this spread, which runs from 7.82 ns at ff to 16.76 ns at ss, past the next rising ref_clk edge. Even the SAR's own codes at ss leave the flags moving up to 15.28 ns after ref_clk, too close to the next edge for the sequencer's adders and comparators behind them. The three flags therefore pass flag_sync, a two-flop synchroniser clocked by ref_clk, and their ports carry the same 5 ns bound without a hold check as rst_n. A comparison then reaches the sequencer two or three cycles after its reference cycle. Each trim code is read only after 13 cycles, and lock waits for 8 to 64 consecutive in-window cycles, so the reads still see only the code under test and lock comes at most 48 ns later. The phase-domain model adds the same three cycles to its cold lock time.

## Flow settings

The flow's own files are `flow/config.mk`, the constraints `flow/pll_ctrl.sdc`, the track and routing-layer scripts, and `flow/corner_slack.tcl`, which writes the worst setup and hold path of each corner on the extracted parasitics of the final report (`6_corner_slack.rpt`) and the output of `check_setup` (`6_check_setup.rpt`).

| Setting | Value | Reason |
|---|---|---|
| CORNERS | slow fast | the flow repairs and reports both corners, not only the typical one |
| SLOW_LIB_FILES | sg13g2_stdcell_slow_1p08V_125C | kit corner, wider than 1.2 V ± 5 % and 105 C |
| FAST_LIB_FILES | sg13g2_stdcell_fast_1p32V_m40C | kit corner |
| set_timing_derate | −early 0.95, −late 1.05 | in the SDC, so every repair step sees it |
| ABC_CLOCK_PERIOD_IN_PS | 5000 | synthesis aims at pclk, the fastest clock |
| DIE_AREA, CORE_AREA | 320 µm square, core 20 µm inside | the power ring needs a core of 100 µm or more placed 20 µm inside the die |
| PLACE_DENSITY | 0.60 | |
| MAKE_TRACKS | 0.48 µm in x, 0.42 µm in y on Metal1 to Metal5 | the stock tracks miss the cell grid |
| FASTROUTE_TCL | layer adjustment 0.3 on Metal2 to Metal5 | |
| CTS_CLUSTER_SIZE | 8 | the Liberty fanout limit of 8 holds on the clock tree too |
| CTS_BUF_DISTANCE | 50 µm | at 100 µm the pclk root drove 16 buffers |
| HOLD_SLACK_MARGIN | 0.1 ns | the routed parasitics move hold after the last repair |
| SETUP_SLACK_MARGIN | 0.05 ns | |
| TNS_END_PERCENT | 100 | every failing endpoint is repaired |
| OR_SEED | 1 | fixed seed of the detailed router |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | no decap cells |

## Figures

`flow/run.py` prints these from the final reports. A missing report, a report without the expected lines, or a failed flow makes it exit non-zero without figures.

| Figure | Source |
|---|---|
| route_drc_violations | last `Number of violations` of the detailed router (`5_2_route.log`) |
| antenna_violations | nets in the antenna check after routing (`5_2_route.log`) |
| route_violations | the sum of the two above |
| drv_violations | slew, fanout and capacitance violators of the final report (`6_finish.rpt`) |
| constraint_warnings | warnings of `check_setup`, such as an unclocked register, an unconstrained endpoint or a port without a delay (`6_check_setup.rpt`) |
| setup_slack_ns, hold_slack_ns | worst over the slow and fast corners (`6_corner_slack.rpt`) |

## Result

The run of commit a88b557 (`signoff sim signoff/kalsampleclock.toml flow --out build/signoff/flow_e7`), the first with flag_sync, routed with no violation and met setup and hold at both corners with the derate. It took 990 s of wall time and 938 s of CPU with two threads on a shared machine.

| Figure | Slow | Fast | Reported |
|---|---|---|---|
| setup slack | 0.2022 ns | 0.6825 ns | 0.2022 ns |
| hold slack | 0.2473 ns | 0.1033 ns | 0.1033 ns |
| route DRC violations | | | 0 |
| antenna violations | | | 0 |
| slew, fanout and capacitance violators | | | 0 |
| check_setup warnings | | | 0 |

The worst setup path at both corners runs from dn_late through the alarm gate to locked. The worst hold path is a settings_sync flop pair at the fast corner. The flag ports reach flag_sync in 0.10 ns at the slow corner, 4.70 ns inside their bound (OpenSTA on the routed design and its parasitics, run by hand). The design has 2165 cells besides fill (361 flip-flops, 127 clock buffers and inverters and 217 repair buffers) and 38,962 µm² of cell area, 50 % of the 77,219 µm² core.

The run of commit fbc7d91, before flag_sync, met setup by 0.1293 ns at the slow corner and hold by 0.0973 ns at the fast corner with 2185 cells, on the flag input delays of 12.0 and 0.2 ns that the section on sampler flags rules out.

The crossings and the asynchronous reset are timed by their bounds only. Whether a synchroniser resolves in time is not analysed, and no signoff timing check reads this layout, because the project configuration is of kind models.
