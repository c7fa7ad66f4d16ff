# pll_ctrl and its registers

`pll_ctrl` (`rtl/pll_ctrl.sv`) sequences start-up, runs the band search and the duty trim, detects lock and holds the host registers. The sequencer runs on `ref_clk`, the untrimmed buffered 62.5 MHz reference, so one cycle is 16 ns. The fb counter, the reference watchdog and the reaction to `dn_late` run on `fb`. The registers run on the host's bus clock `pclk`, which must lie between 20 and 200 MHz. Every crossing goes through two-flop synchronisers: settings into the reference domain, a status snapshot out of it by request and acknowledge, and the fb count in Gray code. `rst_n` resets every domain asynchronously and is released in step with each clock.

## Ports

| Port | Direction | Function |
|---|---|---|
| rst_n | in | asynchronous reset, active low |
| ref_clk | in | untrimmed reference, clocks the sequencer |
| fb | in | divided VCO, 125 MHz in lock |
| early_r, early_f | in | fb was already high at the ref2x edge of the last rising (falling) reference edge; moved by the sampler on the falling edge of the trimmed reference and synchronised inside |
| inwin | in | both of those comparisons had the fb edge within the window W of its ref2x edge; timed and synchronised as early_r |
| dn_late | in | dn was still high at the last falling fb edge, so a ref2x edge was missed |
| win_lo, win_hi | in | vtune below 0.35·VDD (above 0.65·VDD), valid in the ref_clk cycle after the strobe |
| pclk, psel, penable, pwrite, paddr[3:0], pwdata[7:0] | in | APB-style bus, written and read in the access phase |
| prdata[7:0] | out | read data, 0 while psel is low or pwrite is high |
| bias_en | out | bias enable, stays high in standby |
| en | out | VCO, dividers and output buffer |
| hold | out | pump off and C1 isolated |
| preset | out | C1 tied to vpreset |
| wake | out | low holds the divider and PFD resets; high lets the realign flop release them on the next ref2x edge |
| win_en | out | one-cycle strobe of the vtune window comparators |
| band[3:0] | out | VCO band; band 0 has every bank capacitor on and is the lowest frequency |
| duty[7:0] | out | duty trim, sign in duty[7] and magnitude in duty[6:0] |
| icp[1:0] | out | pump current scale 0.5, 0.75, 1 and 1.5 for codes 0 to 3 |
| rel[2:0] | out | release state code c of the dividers, which moves the first fb edge after a release earlier by c − 1 VCO cycles; changes only while wake has been low for a cycle |
| locked | out | lock flag |

The parameters `WAKE_WAIT_CYCLES` and `PUMP_SETTLE_CYCLES` set the two wake waits in ref_clk cycles.

| Parameter | Value | Covers | Measured need, ss | Measured need, ff |
|---|---|---|---|---|
| WAKE_WAIT_CYCLES | 7 (112 ns) | VCO start, en to 10 % of the final tank amplitude | 89 to 91 ns | 37 ns |
| PUMP_SETTLE_CYCLES | 5 (80 ns) | pump bias vbp within 5 mV of its final value after the hold release | 56 ns | 32 ns |

The needs were measured by the wake bench on transistors over four start phases, at ss on commit 5e4b24d and at ff on commit 12102b0 (`signoff sim signoff/kalsampleclock.toml wake --corner ss` and `ff`), while the waits were still 13 and 7 cycles. Each wait keeps more than 20 % margin over the slower corner. The wake bench reads both parameters from the source and fails where a corner outlasts either wait, and it has not been run at the present values.

## Register map

| Address | Name | Bits | Access | Reset | Function |
|---|---|---|---|---|---|
| 0x0 | control | 0 enable, 1 standby, 2 manual band, 3 manual trim, 4 restart, 5 manual release | read/write, bit 4 write only | 0x01 | enable 0 turns everything off; a 1 written to restart starts the whole sequence again and clears the status flags |
| 0x1 | band | 3:0 | write sets the manual band, read gives the band in use | 0x08 | |
| 0x2 | trim | 7:0 | write sets the manual trim code, read gives the code in use | 0x00 | a written magnitude above 64 is stored as 64 |
| 0x3 | icp | 1:0 | read/write | 0x02 | pump current scale |
| 0x4 | status | 0 locked, 1 lost, 2 ref_lost, 3 cal_done, 4 cal_fail | read, bits 1 and 2 write one to clear | 0x00 | lost and ref_lost stay set until a one is written to them or a restart |
| 0x5 | state | 4:0 | read only | 0x00 | sequencer state, in the table below |
| 0x6 | lock settings | 2:0 miss limit, 5:4 lock length | read/write | 0x24 | lost after the miss limit (1 to 7) in 16 cycles; lock after 16, 32, 64 or 128 consecutive in-window comparisons |
| 0x7 | count low | 7:0 | read only | 0x00 | fb count of the last window; reading it captures the high byte |
| 0x8 | count high | 3:0 | read only | 0x00 | count bits 11:8, as captured by the last read of 0x7 |
| 0x9 | release | 2:0 | write sets the manual release code, read gives the code in use | 0x01 | |

Manual band and manual trim are read when the sequence reaches the band search and the trim, and skip them. Manual release is read at the end of the bias wait and skips the release calibration. The settings are synchronised bit by bit, so they must be written before a restart and left alone while the sequence runs. The status is a snapshot taken in the reference domain, apart from three bits that the bus-clock domain holds or masks so that they need no reference.

| Bit | Reads 1 | Cleared |
|---|---|---|
| locked | while the sequencer is locked and the reference alarm is not live | with the sequencer's lock flag |
| lost | from the time the sequencer reports a loss of lock | by writing one once the sequencer no longer reports the loss, or by a restart |
| ref_lost | from the time the reference alarm is live | by writing one once the alarm has ended, or by a restart |

The reference alarm is live while the reference beat is missing or the fb domain has raised its alarm. The sequencer keeps its own lost flag from a loss of lock until the sequence starts again, so a one written to lost takes effect only after a disable and enable. A set bit stays set after its cause has ended, through a disable and enable too, and writing zero to it has no effect. A one written while the cause is present is ignored. A restart is kept and clears both bits when a status snapshot taken after the sequencer has passed through off reaches the bus-clock domain, and for ref_lost once the alarm has ended too. The restart itself ends both causes some cycles after the write, because the sequencer clears its lost flag in off and holds the fb alarm clear through off and the bias wait. The wait is needed because a loss of lock that reaches the sequencer within one snapshot round trip (about 0.1 to 0.2 µs) before the restart is carried by a snapshot that arrives after the write, and it would otherwise set lost again after the restart had cleared it. The snapshot carries the restart toggle as the sequencer last saw it in off for this purpose. With the reference away, the restart's clear waits for its return. The other status bits ignore writes. With no reference at all after reset, every register reads its reset value.

A written trim code keeps its sign, and a magnitude above 64 is stored as 64, so 0xFF is used as 0xC0 and 0x7F as 0x40. The SAR never sets a code of the wrong sign, because its sign read picks the side, but a written code can, and at ss a far code of the wrong sign swallows the trimmed reference. The sampler bench at ss (commit 3ed416f) gave no trimmed pulse for a 40 % reference at code 255, and only a dip that the retime clock does not follow for a 60 % reference at code 127. At magnitude 64 of the wrong sign, codes 192 and 64 on the same references, it gave a trimmed pulse and flag edges at every corner. The codes that the duty-code search of the loop benches reaches for 40 and 60 % references, the SAR's own codes, lie between magnitudes 30 and 57 over the corners (CI run of 7c5ed5a), below the limit.

## Sequence

| State | Code | Outputs | Leaves when |
|---|---|---|---|
| off | 0 | everything off, hold and preset high | enable is high |
| bias | 1 | bias_en, hold, preset | 125 cycles (2 µs) |
| start | 2 | en high, wake low | WAKE_WAIT_CYCLES |
| band settle | 3 | wake high, hold and preset high | 19 cycles (0.3 µs) |
| band count | 4 | as band settle | 128 cycles; next band bit, or the loop closes |
| acquire | 5 | hold and preset low | two exact counts of 128 in 64 cycles in a row, ending at least 125 cycles (2 µs) after closing, or 8 windows |
| window strobe, window read | 6, 7 | win_en for one cycle | lo and hi read one cycle after the strobe |
| trim settle, trim read | 8, 9 | duty trial | 13 cycles (0.2 µs), then 32 cycles of early_r and early_f |
| lock wait | 10 | | 64 consecutive in-window comparisons, into the release calibration before cal_done and into locked after it, or 625 cycles (10 µs), into fail before cal_done or at a second time-out without a lock between, and into the window check otherwise |
| locked | 11 | locked | loss of lock, standby |
| standby hold, standby | 12, 13 | hold high and wake low, then en low two cycles later, fb alarm cleared | standby cleared and no alarm |
| wake enable | 14 | en high, hold high, wake low | WAKE_WAIT_CYCLES |
| wake hold | 15 | hold low (high in a trial), PFD still in reset, fb alarm cleared | PUMP_SETTLE_CYCLES |
| wake release | 16 | wake high, hold high in a trial | 6 cycles, then the count and its window are re-based, or trial read |
| relock | 17 | loss of lock masked | 64 consecutive in-window comparisons, or 625 cycles (from the first return after a reference loss) with lost set, into the window check, or standby |
| fail | 18 | cal_fail, hold and preset high | restart |
| reference wait | 19 | hold high | 4 consecutive reference cycles, into bias |
| holdover | 20 | hold high | 4 consecutive reference cycles, into wake hold, or standby |
| trial hold | 21 | hold high, wake low | 2 cycles |
| trial off | 22 | en low, hold high, wake low | TRIAL_OFF_CYCLES, into wake enable |
| trial read | 23 | hold high, wake high | TRIAL_SKIP_CYCLES, then TRIAL_READ_CYCLES of early_r, early_f and inwin; next trial, next code, or wake hold with the chosen code |

The band search is binary over the four bits from band 8, with vtune at vpreset. Each trial counts fb over 128 cycles, where 256 is the target. A trial that counts 256 or more is too fast and its bit is cleared, so the search ends on the fastest band below 4.0 GHz and the window check moves it up where that band needs vtune above 0.65·VDD. A search that ends at band 15 counting below 251, or at band 0 counting above 261 (±2 %), fails, and so does any trial counting fewer than 16 (no fb). After acquisition the window comparators are read. With vtune below the window the band steps down by one, above it up by one, and acquisition repeats. A third miss, a step past band 0 or 15, or an acquisition that never saw two exact counts ends in fail.

The trim first reads 32 rising and 32 falling comparisons at code 0. More rising comparisons early means the reference high time is short, and the sign is set to 0, which lengthens it (duty[7] = 1 delays rising edges of the trimmed reference and advances falling edges, a shorter high time). The magnitude is then found by successive approximation from bit 6 down. Each trial waits 13 cycles and reads 32 cycles, and a bit is kept while the side that was early at code 0 is still early more often than the other. Loss of lock is not checked during the trim.

The sampler moves early_r, early_f and inwin on the falling edge of the trimmed reference, whose place in the ref_clk cycle depends on the reference duty, the duty code and the corner, so the three flags pass a two-flop synchroniser before the sequencer reads them. A comparison therefore reaches the sequencer two or three cycles after its reference cycle. The wait of 13 cycles after each trim code covers that, and lock is declared at most three cycles later than the in-window comparisons themselves allow. win_lo and win_hi are not synchronised, because they move only after the strobe from this domain.

## Release calibration

After a release, the dividers need 8.16 to 8.55 ns to their first fb edge, depending on the corner, so at a fixed release state the first edge lands 209 ps (ff) to 922 ps (ss) after its ref2x edge (wake bench, one VCO start phase). The dividers therefore release into a state set by rel[2:0], and each code step moves the first edge one VCO cycle (250 ps) earlier. The sequencer picks the code when fine lock first sees the lock length of in-window comparisons, before locked is set. The pump stays held throughout, so vtune keeps the lock voltage.

Each trial is a short standby and wake. wake falls with hold high, en falls two cycles later for TRIAL_OFF_CYCLES so that the tank stops and restarts at a new phase, and the wake path then runs as on a real wake, through WAKE_WAIT_CYCLES and the PUMP_SETTLE_CYCLES of wake hold, except that hold stays high. realign passes wake through two falling ref2x edges and releases the dividers on the next rising one, 17 to 25 ns after wake rises. The first fb edge is compared on the ref2x edge after that, and the sampler retimes it on the falling edge of the trimmed reference, which can lie past the next ref_clk edge, before flag_sync adds two cycles. A comparison made while the dividers were still held can therefore reach the sequencer up to six cycles after wake rises. The trial reads early_r, early_f and inwin for TRIAL_READ_CYCLES from eight cycles after wake rises, TRIAL_SKIP_CYCLES after the wake release ends, so that only comparisons of released dividers are counted. A late comparison (fb still low at ref2x) scores +1 and an early one −1.

The search starts at code CAL_START_CODE and runs CAL_TRIALS trials a code. A positive score (late) moves to the next larger code and a negative one to the next smaller, until the sign flips. Of the two codes at the flip, the one whose score is nearer zero is taken, then the one with more in-window comparisons, then the early one. A score of zero, the end of the code range or CAL_STEPS moves end the search at the code in use. cal_done is set with the choice, and the sequencer joins the wake path at wake hold, so hold falls, realign releases the dividers with the chosen code, and 64 consecutive in-window comparisons set locked. Every later wake and every holdover relock uses that code, and a recalibration after a relock time-out keeps it. A restart or a disable and enable calibrates again.

| Parameter | Value | Meaning |
|---|---|---|
| CAL_START_CODE | 3 | first code tried |
| CAL_TRIALS | 3 | trials a code |
| CAL_STEPS | 4 | code moves at most |
| TRIAL_OFF_CYCLES | 3 | en low in a trial (48 ns) |
| TRIAL_SKIP_CYCLES | 2 | cycles between the wake release and the first read |
| TRIAL_READ_CYCLES | 2 | cycles of flags read in a trial, two comparisons each |

A trial lasts 27 ref_clk cycles (432 ns), and a code 1.296 µs. The logic bench's plant puts the first-edge error after a release at e − (c − 1)·250 ps plus a VCO phase drawn uniformly over one VCO cycle at each release, centred on e (fixed seed), and its sampler retimes the comparisons on the falling trimmed reference edge as above. With e = +922 ps (ss-like) the search visits codes 3, 4 and 5 and ends at 5, and with e = +209 ps (ff-like) codes 3, 2 and 1 and ends at 2. Each adds 4.59 µs from the first lock condition to locked (logic cases `release_cal_ss` and `release_cal_ff` on commit 40a586c). Five codes, the most that CAL_STEPS allows, would add about 7.2 µs.

With manual release set, the written code is put in use at the end of the bias wait, the calibration is skipped, and cal_done is set at the end of the trim as without it.

## Lock

Lock needs the lock length of consecutive in-window comparisons. Each cycle gives two comparisons through inwin. In lock, a cycle with inwin low is a miss. Lock is lost when the misses in a block of 16 cycles reach the miss limit, or when the fb count since lock differs by more than one from two a cycle. Lost sets the lost flag and returns to lock wait.

Before cal_done, a lock wait that times out ends in fail. After cal_done, a lock wait or a relock that times out strobes the window comparators, and the part recovers without the host. With vtune outside the window the band steps by one toward the centre of the window and acquisition repeats, at most twice, as in the window check of a cold start. With vtune inside it the duty trim runs again from code 0, so that a reference back at another duty is trimmed afresh. Each ends in lock wait with the release code kept. A third window miss, a step past band 0 or 15, an acquisition that never saw two exact counts, or a second lock wait time-out before locked ends in fail. The relock after a reference loss runs the band search in place of the band steps (Reference loss below). With manual release, cal_done is set at the end of the trim, so the first lock wait of a start gets the window check too.

## Standby and wake

Standby is entered from locked, relock or holdover, and a request in any other state waits for one of them. hold rises first, with wake low so that the PFD holds up and dn low, and en falls two cycles later. bias_en stays high, locked clears at once, and band, trim and release code are kept. The miss and count checks are frozen. On wake, en rises, WAKE_WAIT_CYCLES pass for the VCO start, hold falls with the PFD still in reset, and PUMP_SETTLE_CYCLES later wake rises so that realign releases the dividers and the PFD on a ref2x edge. The count and its 64-cycle window are re-based 6 cycles after wake, so no reported count spans the held dividers. Loss of lock stays masked until 64 consecutive in-window comparisons set locked again, or until the relock time-out, which sets lost and runs the window check as after a loss of lock.

## Reference loss

A missed reference edge is caught in the fb domain, because the sequencer stops with its clock. While dn_late is armed, it raises hold through a gate behind the sequencer's hold flop and clears locked within one fb cycle of the missed ref2x edge, and a flop on the falling fb edge keeps it so. dn_late is armed in locked, wake release and relock, and it is disarmed whenever wake is low, because the sampler flop that makes it keeps its last value while fb is stopped. In every state with wake high, the fb-domain watchdog raises the same alarm when 4 fb cycles pass without a change of a toggle from the reference domain. The watchdog is re-armed by the first change after each divider release, because its synchroniser holds a stale value while fb is stopped. The alarm sets ref_lost through the bus-clock domain.

After cal_done every loss is a holdover. The pump stays held and the VCO runs on near its last frequency. When the reference returns, the sequencer enters holdover and waits until the fb domain has seen 4 consecutive reference cycles, that is 4 toggle changes without an interval of 4 fb cycles or more between them. It then joins the wake path where hold falls: the fb alarm is cleared with the divider held, the pump settles for PUMP_SETTLE_CYCLES, realign releases the divider on a ref2x edge, and 64 consecutive in-window comparisons set locked again. A pulse missed in holdover starts the count of 4 again, and a pulse missed after the release raises hold and returns to holdover, so each missing pulse costs one relock and the host need not act. The relock after a loss has 625 cycles from the first return, however many further losses fall in it. If it times out, lost is set and the window comparators are strobed. With vtune outside the window the band search starts again from band 8, and inside it the duty trim starts again from code 0, so that a reference or oscillator that moved during the absence is calibrated afresh. Each ends in lock wait, as in a cold start, and keeps the release code. A lock wait that times out after that ends in fail. ref_lost stays set until a one is written to it or a restart, and locked reads 0 from the alarm until the relock.

A standby taken in holdover or in the relock after a return ends the return. The fb alarm is cleared in standby, and the wake waits until that clear has reached the sequencer. The wake that follows is an ordinary wake with the kept codes, whose relock time-out of 625 cycles counts from its own release, however long the standby lasted. That time-out runs the window check of an ordinary relock, with the band steps and the duty trim, so a reference that came back at another duty during the standby is trimmed again and the part locks without the host.

Before cal_done, the release calibration included, a loss starts the calibration again. When the reference returns, the sequencer enters reference wait and waits, as in holdover, until the fb domain has seen 4 consecutive reference cycles. It then enters the bias wait, which clears the fb alarm, and runs the whole sequence from there to locked without the host. The release code is chosen afresh. A loss while the dividers are held (bias wait, start, and a release trial before its wake release) raises no fb alarm, and the sequencer carries on from where its clock stopped. A restart written while the reference is away takes effect when it returns.

In every state, standby and wake included, ref_lost is also set when a reference-domain beat (a change every 4 cycles) is not seen for 32 pclk cycles. The beat is watched only after it has been seen once, so a part that never had a reference reads its reset values.
