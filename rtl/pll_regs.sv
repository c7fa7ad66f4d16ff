module pll_regs #(
  parameter int REF_WATCH_CYCLES  = 32,
  parameter int MANUAL_TRIM_LIMIT = 64,
  parameter int STATUS_WIDTH      = 37
) (
  input  logic        pclk,
  input  logic        rst_n,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [3:0]  paddr,
  input  logic [7:0]  pwdata,
  output logic [7:0]  prdata,

  output logic        enable,
  output logic        standby,
  output logic        manual_band,
  output logic        manual_trim,
  output logic        manual_release,
  output logic        restart_toggle,
  output logic [3:0]  band_code,
  output logic [7:0]  trim_code,
  output logic [2:0]  release_code,
  output logic [1:0]  icp,
  output logic [2:0]  miss_limit,
  output logic [1:0]  lock_length,

  input  logic        status_request,
  input  logic [STATUS_WIDTH-1:0] status_data,
  output logic        status_ack,
  input  logic        ref_beat,
  input  logic        alarm
);

  localparam logic [STATUS_WIDTH-1:0] STATUS_RESET = {1'b0, 3'd1, 12'd0, 8'd0, 4'd8, 5'd0, 4'd0};

  logic        rst_sync_n;
  logic        write;
  logic        read;
  logic        request_sync;
  logic [STATUS_WIDTH-1:0] status;
  logic        beat_sync;
  logic        beat_seen;
  logic        beat_armed;
  logic [5:0]  quiet;
  logic        ref_quiet;
  logic        alarm_sync;
  logic        ref_alarm;
  logic        restart_write;
  logic        restart_settled;
  logic        status_write;
  logic        ref_lost;
  logic        ref_lost_clear;
  logic        lost;
  logic        lost_clear;
  logic [3:0]  count_high;
  logic [7:0]  count_low;

  logic        status_locked;
  logic        status_lost;
  logic        status_cal_done;
  logic        status_cal_fail;
  logic [4:0]  status_state;
  logic [3:0]  status_band;
  logic [7:0]  status_duty;
  logic [11:0] status_count;
  logic [2:0]  status_release;
  logic        status_restart;

  reset_sync pclk_reset (.clk(pclk), .rst_n(rst_n), .rst_sync_n(rst_sync_n));

  assign write = psel && penable && pwrite;
  assign read  = psel && penable && !pwrite;

  // writable registers
  always_ff @(posedge pclk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      enable         <= 1'b1;
      standby        <= 1'b0;
      manual_band    <= 1'b0;
      manual_trim    <= 1'b0;
      manual_release <= 1'b0;
      restart_toggle <= 1'b0;
      band_code      <= 4'd8;
      trim_code      <= 8'd0;
      release_code   <= 3'd1;
      icp            <= 2'd2;
      miss_limit     <= 3'd4;
      lock_length    <= 2'd2;
    end else if (write) begin
      case (paddr)
        4'h0: begin
          enable      <= pwdata[0];
          standby     <= pwdata[1];
          manual_band <= pwdata[2];
          manual_trim    <= pwdata[3];
          manual_release <= pwdata[5];
          if (pwdata[4])
            restart_toggle <= !restart_toggle;
        end
        4'h1: band_code <= pwdata[3:0];
        // a far code of the wrong sign swallows the trimmed reference at ss, so the magnitude is clamped
        4'h2: begin
          trim_code[7]   <= pwdata[7];
          trim_code[6:0] <= (pwdata[6:0] > 7'(MANUAL_TRIM_LIMIT)) ? 7'(MANUAL_TRIM_LIMIT) : pwdata[6:0];
        end
        4'h3: icp <= pwdata[1:0];
        4'h6: begin
          miss_limit  <= pwdata[2:0];
          lock_length <= pwdata[5:4];
        end
        4'h9: release_code <= pwdata[2:0];
        default: ;
      endcase
    end

  // status snapshot from the reference domain
  sync2 request_sync2 (.clk(pclk), .rst_n(rst_sync_n), .d(status_request), .q(request_sync));

  always_ff @(posedge pclk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      status     <= STATUS_RESET;
      status_ack <= 1'b0;
    end else if (request_sync != status_ack) begin
      status     <= status_data;
      status_ack <= request_sync;
    end

  assign {status_restart, status_release, status_count, status_duty, status_band, status_state,
          status_cal_fail, status_cal_done, status_lost, status_locked} = status;

  // reference watch, armed by the first beat after reset
  sync2 beat_sync2 (.clk(pclk), .rst_n(rst_sync_n), .d(ref_beat), .q(beat_sync));

  always_ff @(posedge pclk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      beat_seen  <= 1'b0;
      beat_armed <= 1'b0;
      quiet      <= '0;
    end else begin
      beat_seen <= beat_sync;
      if (beat_sync != beat_seen) begin
        beat_armed <= 1'b1;
        quiet      <= '0;
      end else if (beat_armed && !ref_quiet) begin
        quiet <= quiet + 6'd1;
      end
    end

  assign ref_quiet = quiet == 6'(REF_WATCH_CYCLES - 1);

  sync2 alarm_sync2 (.clk(pclk), .rst_n(rst_sync_n), .d(alarm), .q(alarm_sync));

  assign ref_alarm = ref_quiet || alarm_sync;

  // loss flags, write one to clear
  // a set wins while its cause lasts. a restart's clear is kept until a snapshot taken after the
  // sequencer has passed through off arrives with the cause ended, because an older snapshot can
  // still carry a loss from before the restart, and for ref_lost the restart itself ends the fb alarm
  assign restart_write   = write && paddr == 4'h0 && pwdata[4];
  assign status_write    = write && paddr == 4'h4;
  assign restart_settled = status_restart == restart_toggle;

  always_ff @(posedge pclk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      ref_lost       <= 1'b0;
      ref_lost_clear <= 1'b0;
    end else if (ref_alarm) begin
      ref_lost <= 1'b1;
      if (restart_write)
        ref_lost_clear <= 1'b1;
    end else if (restart_write) begin
      ref_lost_clear <= 1'b1;
    end else if ((ref_lost_clear && restart_settled) || (status_write && pwdata[2])) begin
      ref_lost       <= 1'b0;
      ref_lost_clear <= 1'b0;
    end

  always_ff @(posedge pclk or negedge rst_sync_n)
    if (!rst_sync_n) begin
      lost       <= 1'b0;
      lost_clear <= 1'b0;
    end else if (status_lost && restart_settled) begin
      lost       <= 1'b1;
      lost_clear <= restart_write;
    end else if (restart_write) begin
      lost_clear <= 1'b1;
    end else if ((lost_clear && restart_settled) || (status_write && pwdata[1] && !status_lost)) begin
      lost       <= 1'b0;
      lost_clear <= 1'b0;
    end

  assign count_low = status_count[7:0];

  // the high count byte is taken when the low byte is read
  always_ff @(posedge pclk or negedge rst_sync_n)
    if (!rst_sync_n)
      count_high <= '0;
    else if (read && paddr == 4'h7)
      count_high <= status_count[11:8];

  always_comb begin
    prdata = 8'h00;
    if (psel && !pwrite)
      case (paddr)
        4'h0: prdata = {2'b0, manual_release, 1'b0, manual_trim, manual_band, standby, enable};
        4'h1: prdata = {4'b0, status_band};
        4'h2: prdata = status_duty;
        4'h3: prdata = {6'b0, icp};
        4'h4: prdata = {3'b0, status_cal_fail, status_cal_done, ref_lost, lost,
                        status_locked && !ref_alarm};
        4'h5: prdata = {3'b0, status_state};
        4'h6: prdata = {2'b0, lock_length, 1'b0, miss_limit};
        4'h7: prdata = count_low;
        4'h8: prdata = {4'b0, count_high};
        4'h9: prdata = {5'b0, status_release};
        default: prdata = 8'h00;
      endcase
  end

endmodule
