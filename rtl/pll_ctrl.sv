module pll_ctrl #(
  parameter int WAKE_WAIT_CYCLES = 7,
  parameter int CAL_TRIALS       = 3,
  parameter int CAL_STEPS        = 4
) (
  input  logic       rst_n,
  input  logic       ref_clk,
  input  logic       fb,
  input  logic       early_r,
  input  logic       early_f,
  input  logic       inwin,
  input  logic       dn_late,
  input  logic       win_lo,
  input  logic       win_hi,
  input  logic       pclk,
  input  logic       psel,
  input  logic       penable,
  input  logic       pwrite,
  input  logic [3:0] paddr,
  input  logic [7:0] pwdata,
  output logic [7:0] prdata,
  output logic       bias_en,
  output logic       en,
  output logic       hold,
  output logic       preset,
  output logic       wake,
  output logic       win_en,
  output logic [3:0] band,
  output logic [7:0] duty,
  output logic [1:0] icp,
  output logic [2:0] rel,
  output logic       locked
);

  localparam int STATUS_WIDTH = 37;

  logic        ref_rst_n;

  logic        enable, standby, manual_band, manual_trim, manual_release, restart_toggle;
  logic [3:0]  band_code;
  logic [7:0]  trim_code;
  logic [2:0]  release_code;
  logic [2:0]  miss_limit;
  logic [1:0]  lock_length;

  logic        ref_enable, ref_standby, ref_manual_band, ref_manual_trim, ref_manual_release, ref_restart_toggle;
  logic [3:0]  ref_band_code;
  logic [7:0]  ref_trim_code;
  logic [2:0]  ref_release_code;
  logic [2:0]  ref_miss_limit;
  logic [1:0]  ref_lock_length;
  logic        restart_seen;
  logic        restart_echo;
  logic        restart;

  logic        ref_early_r, ref_early_f, ref_inwin;

  logic [11:0] count_gray;
  logic [11:0] ref_count_gray;
  logic        alarm;
  logic        ref_alarm;
  logic        returned;
  logic        ref_returned;
  logic        lock_armed;
  logic        alarm_clear;
  logic        ref_toggle;
  logic        ref_beat;

  logic        seq_hold;
  logic        seq_locked;
  logic        lost, cal_done, cal_fail;
  logic [4:0]  state_code;
  logic [2:0]  release_state;
  logic [11:0] last_count;

  logic        status_request;
  logic        status_ack;
  logic        ref_status_ack;
  logic [STATUS_WIDTH-1:0] status_data;

  reset_sync ref_reset (.clk(ref_clk), .rst_n(rst_n), .rst_sync_n(ref_rst_n));

  pll_regs #(.STATUS_WIDTH(STATUS_WIDTH)) regs (
    .pclk, .rst_n, .psel, .penable, .pwrite, .paddr, .pwdata, .prdata,
    .enable, .standby, .manual_band, .manual_trim, .manual_release, .restart_toggle,
    .band_code, .trim_code, .release_code, .icp, .miss_limit, .lock_length,
    .status_request, .status_data, .status_ack, .ref_beat, .alarm
  );

  // settings into the reference domain, quasi-static apart from the restart toggle
  sync2 #(.WIDTH(26), .RESET_VALUE({1'b1, 1'b0, 1'b0, 1'b0, 1'b0, 1'b0, 4'd8, 8'd0, 3'd1, 3'd4, 2'd2})) settings_sync (
    .clk(ref_clk), .rst_n(ref_rst_n),
    .d({enable, standby, manual_band, manual_trim, manual_release, restart_toggle,
        band_code, trim_code, release_code, miss_limit, lock_length}),
    .q({ref_enable, ref_standby, ref_manual_band, ref_manual_trim, ref_manual_release, ref_restart_toggle,
        ref_band_code, ref_trim_code, ref_release_code, ref_miss_limit, ref_lock_length})
  );

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n)
      restart_seen <= 1'b0;
    else
      restart_seen <= ref_restart_toggle;

  assign restart = ref_restart_toggle != restart_seen;

  // taken in off, so that a snapshot that carries the echo also carries the flags that off cleared
  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n)
      restart_echo <= 1'b0;
    else if (state_code == 5'd0)
      restart_echo <= restart_seen;

  pll_fb_monitor fb_monitor (
    .fb, .rst_n, .alarm_clear, .wake, .lock_armed, .ref_toggle, .dn_late, .count_gray, .alarm, .returned
  );

  sync2 #(.WIDTH(12)) count_sync (.clk(ref_clk), .rst_n(ref_rst_n), .d(count_gray), .q(ref_count_gray));
  sync2 alarm_sync (.clk(ref_clk), .rst_n(ref_rst_n), .d(alarm), .q(ref_alarm));
  sync2 returned_sync (.clk(ref_clk), .rst_n(ref_rst_n), .d(returned), .q(ref_returned));

  // sampler flags
  // the sampler moves them on the falling edge of the trimmed reference, which the duty code
  // and the corner place anywhere in the ref_clk cycle, so each is synchronised
  sync2 #(.WIDTH(3)) flag_sync (
    .clk(ref_clk), .rst_n(ref_rst_n), .d({early_r, early_f, inwin}), .q({ref_early_r, ref_early_f, ref_inwin})
  );

  pll_seq #(.WAKE_WAIT_CYCLES(WAKE_WAIT_CYCLES), .CAL_TRIALS(CAL_TRIALS), .CAL_STEPS(CAL_STEPS)) seq (
    .clk(ref_clk), .rst_n(ref_rst_n),
    .enable(ref_enable), .standby(ref_standby), .manual_band(ref_manual_band),
    .manual_trim(ref_manual_trim), .manual_release(ref_manual_release), .restart,
    .band_code(ref_band_code), .trim_code(ref_trim_code), .release_code(ref_release_code),
    .miss_limit(ref_miss_limit), .lock_length(ref_lock_length),
    .early_r(ref_early_r), .early_f(ref_early_f), .inwin(ref_inwin), .win_lo, .win_hi,
    .count_gray(ref_count_gray), .alarm(ref_alarm), .returned(ref_returned),
    .bias_en, .en, .hold(seq_hold), .preset, .wake, .win_en, .band, .duty, .rel, .release_state,
    .locked(seq_locked), .lost, .cal_done, .cal_fail, .state_code, .last_count,
    .lock_armed, .alarm_clear, .ref_toggle, .ref_beat
  );

  // status snapshot towards the bus clock
  sync2 ack_sync (.clk(ref_clk), .rst_n(ref_rst_n), .d(status_ack), .q(ref_status_ack));

  always_ff @(posedge ref_clk or negedge ref_rst_n)
    if (!ref_rst_n) begin
      status_request <= 1'b0;
      status_data    <= {1'b0, 3'd1, 12'd0, 8'd0, 4'd8, 5'd0, 4'd0};
    end else if (ref_status_ack == status_request) begin
      status_data    <= {restart_echo, release_state, last_count, duty, band, state_code,
                         cal_fail, cal_done, lost, seq_locked};
      status_request <= !status_request;
    end

  // the fb domain reaches the pump and the lock flag while ref_clk may be stopped
  assign hold   = seq_hold || alarm;
  assign locked = seq_locked && !alarm;

endmodule
