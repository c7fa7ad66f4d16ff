module pll_fb_monitor #(
  parameter int WATCHDOG_CYCLES = 4
) (
  input  logic        fb,
  input  logic        rst_n,
  input  logic        alarm_clear,
  input  logic        wake,
  input  logic        lock_armed,
  input  logic        ref_toggle,
  input  logic        dn_late,
  output logic [11:0] count_gray,
  output logic        alarm,
  output logic        returned
);

  logic        clear;
  logic        watch_clear;
  logic        watch_armed;
  logic        toggle_change;
  logic [11:0] count;
  logic [11:0] count_next;
  logic        toggle_sync;
  logic        toggle_seen;
  logic [2:0]  quiet;
  logic [2:0]  clean_changes;
  logic        armed;
  logic        watchdog_alarm;
  logic        late_alarm;

  // restart clears the alarms while fb is stopped
  assign clear = !rst_n || alarm_clear;

  // the divider is held in reset while wake is low, so the watch restarts with it
  assign watch_clear = clear || !wake;

  // feedback counter, gray coded for the reference domain
  assign count_next = count + 12'd1;

  always_ff @(posedge fb or negedge rst_n)
    if (!rst_n) begin
      count      <= '0;
      count_gray <= '0;
    end else begin
      count      <= count_next;
      count_gray <= count_next ^ (count_next >> 1);
    end

  // reference watchdog
  sync2 toggle_sync2 (.clk(fb), .rst_n(rst_n), .d(ref_toggle), .q(toggle_sync));

  assign toggle_change = toggle_sync != toggle_seen;

  // armed by the first change, because the synchroniser holds a stale value after a restart
  always_ff @(posedge fb or posedge watch_clear)
    if (watch_clear) begin
      toggle_seen <= 1'b0;
      watch_armed <= 1'b0;
      quiet       <= '0;
    end else begin
      toggle_seen <= toggle_sync;
      if (toggle_change) begin
        watch_armed <= 1'b1;
        quiet       <= '0;
      end else if (watch_armed && quiet != 3'(WATCHDOG_CYCLES - 1)) begin
        quiet <= quiet + 3'd1;
      end
    end

  // reference back after four toggle changes without a gap
  // a gap is a change interval of four fb cycles or more, one more than the longest normal
  // interval with the synchroniser
  always_ff @(posedge fb or posedge watch_clear)
    if (watch_clear)
      clean_changes <= '0;
    else if (toggle_change) begin
      if (clean_changes != 3'd4)
        clean_changes <= clean_changes + 3'd1;
    end else if (quiet >= 3'd2) begin
      clean_changes <= '0;
    end

  assign returned = clean_changes == 3'd4;

  always_ff @(posedge fb or posedge clear)
    if (clear)
      watchdog_alarm <= 1'b0;
    else if (watch_armed && !toggle_change && quiet == 3'(WATCHDOG_CYCLES - 1))
      watchdog_alarm <= 1'b1;

  // missed comparison in lock and relock
  // disarmed while the divider is held, because dn_late keeps its last value while fb is stopped
  sync2 armed_sync2 (.clk(fb), .rst_n(!watch_clear), .d(lock_armed), .q(armed));

  always_ff @(negedge fb or posedge clear)
    if (clear)
      late_alarm <= 1'b0;
    else if (armed && dn_late)
      late_alarm <= 1'b1;

  // dn_late acts through a gate so hold does not wait for the next fb edge
  assign alarm = watchdog_alarm || late_alarm || (armed && dn_late);

endmodule
