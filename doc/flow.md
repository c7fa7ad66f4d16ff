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
| pclk | ref_clk | control, band, trim and lock settings and the restart toggle, all quasi-static, and the status acknowledge | settings_sync, ack_sync | 5 ns |
| ref_clk | pclk | status request with the 33-bit snapshot, which is held until acknowledged, and the reference beat | request_sync2, beat_sync2 | 5 ns |
| fb | ref_clk | 12-bit count in Gray code, alarm | count_sync, alarm_sync | 8 ns |
| ref_clk | fb | reference toggle and lock armed, with alarm clear and wake as asynchronous clears | toggle_sync2, armed_sync2 | 8 ns |
| fb | pclk | alarm | alarm_sync2 | 5 ns |
| rst_n | every domain | asynchronous reset, released through reset_sync in ref_clk and pclk | reset_sync | 5 ns from the port, no removal check |

## Ports

Every input is driven by an sg13g2_buf_4 and every output is loaded with 10 fF. Delays are given against the clock edge at the port.

| Ports | Clock | Delay max / min | Reason |
|---|---|---|---|
| psel, penable, pwrite, paddr, pwdata | pclk | in 1.5 / 0 ns | 30 % of the bus cycle for the host |
| prdata, icp | pclk | out 1.5 / 0 ns | 30 % of the bus cycle for the host |
| early_r, early_f, inwin, win_lo, win_hi | ref_clk | in 12.0 / 0.2 ns | the flags move on ref2x edges, the falling-edge ones up to 8.8 ns plus 2.0 ns of doubler delay and a clock-to-output after ref_clk, and the rising-edge ones no earlier than 1.0 ns of doubler delay less 0.8 ns of trim |
| dn_late | fb, falling | in 1.0 / 0.1 ns | the sampler flop on the falling fb edge |
| bias_en, en, preset, wake, win_en, band, duty | ref_clk | out 8.0 / 0 ns | realign retimes wake on the ref2x edge that follows the falling ref_clk edge |
| hold, locked | fb | out 2.0 / 0 ns | dn_late must reach the pump within half an fb period while ref_clk may be stopped |

The flag window assumes that trim moves each reference edge by at most 0.8 ns, which a reference duty cycle of 40 to 60 % needs once trimmed. The trial codes of the duty-trim SAR can move an edge further (the trim range is at least ±1.8 ns), so a rising-edge flag read during a trim step may change close to the ref_clk edge. The window does not cover that case.

The path from dn_late through the alarm gate to hold has 1.0 ns between these delays, and it sets the setup slack.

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

The run of commit fbc7d91 (`signoff sim signoff/kalsampleclock.toml flow --out build/signoff/flow_final`) routed with no violation and met setup and hold at both corners with the derate. It took 708 s of wall time and 1082 s of CPU with two threads at `nice -n 19` on a shared machine. The earlier run of commit 1f9df69, whose flow lacked only the check_setup report, gave the same figures.

| Figure | Slow | Fast | Reported |
|---|---|---|---|
| setup slack | 0.1293 ns | 0.6460 ns | 0.1293 ns |
| hold slack | 0.2650 ns | 0.0973 ns | 0.0973 ns |
| route DRC violations | | | 0 |
| antenna violations | | | 0 |
| slew, fanout and capacitance violators | | | 0 |
| check_setup warnings | | | 0 |

The worst setup path at both corners runs from dn_late through the alarm gate to hold. The worst hold path is paddr[3] into the enable register at the fast corner, where the input has no minimum delay. The design has 2185 cells besides fill (355 flip-flops, 102 clock buffers and 250 repair buffers) and 38,788 µm² of cell area, 50 % of the 77,219 µm² core.

The crossings and the asynchronous reset are timed by their bounds only. Whether a synchroniser resolves in time is not analysed, and no signoff timing check reads this layout, because the project configuration is of kind models.
