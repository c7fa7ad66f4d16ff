module pll_seq #(
  parameter int BIAS_CYCLES         = 125,
  parameter int WAKE_WAIT_CYCLES    = 7,
  parameter int PUMP_SETTLE_CYCLES  = 5,
  parameter int BAND_SETTLE_CYCLES  = 19,
  parameter int BAND_TARGET         = 256,
  parameter int BAND_TOLERANCE      = 5,
  parameter int NO_FB_COUNT         = 16,
  parameter int ACQUIRE_TARGET      = 128,
  parameter int ACQUIRE_MIN_CYCLES  = 125,
  parameter int ACQUIRE_WINDOWS     = 8,
  parameter int WINDOW_RESTEPS      = 2,
  parameter int TRIM_SETTLE_CYCLES  = 13,
  parameter int TRIM_READ_CYCLES    = 32,
  parameter int LOCK_TIMEOUT_CYCLES = 625,
  parameter int REBASE_CYCLES       = 6,
  parameter int MISS_BLOCK_CYCLES   = 16,
  parameter int CAL_START_CODE      = 3,
  parameter int CAL_TRIALS          = 3,
  parameter int CAL_STEPS           = 4,
  parameter int TRIAL_OFF_CYCLES    = 3,
  parameter int TRIAL_SKIP_CYCLES   = 2,
  parameter int TRIAL_READ_CYCLES   = 2
) (
  input  logic        clk,
  input  logic        rst_n,

  input  logic        enable,
  input  logic        standby,
  input  logic        manual_band,
  input  logic        manual_trim,
  input  logic        manual_release,
  input  logic        restart,
  input  logic [3:0]  band_code,
  input  logic [7:0]  trim_code,
  input  logic [2:0]  release_code,
  input  logic [2:0]  miss_limit,
  input  logic [1:0]  lock_length,

  input  logic        early_r,
  input  logic        early_f,
  input  logic        inwin,
  input  logic        win_lo,
  input  logic        win_hi,
  input  logic [11:0] count_gray,
  input  logic        alarm,
  input  logic        returned,

  output logic        bias_en,
  output logic        en,
  output logic        hold,
  output logic        preset,
  output logic        wake,
  output logic        win_en,
  output logic [3:0]  band,
  output logic [7:0]  duty,
  output logic [2:0]  rel,
  output logic [2:0]  release_state,
  output logic        locked,
  output logic        lost,
  output logic        cal_done,
  output logic        cal_fail,
  output logic [4:0]  state_code,
  output logic [11:0] last_count,
  output logic        lock_armed,
  output logic        alarm_clear,
  output logic        ref_toggle,
  output logic        ref_beat
);

  typedef enum logic [4:0] {
    S_OFF           = 5'd0,
    S_BIAS          = 5'd1,
    S_START         = 5'd2,
    S_BAND_SETTLE   = 5'd3,
    S_BAND_COUNT    = 5'd4,
    S_ACQUIRE       = 5'd5,
    S_WINDOW_STROBE = 5'd6,
    S_WINDOW_READ   = 5'd7,
    S_TRIM_SETTLE   = 5'd8,
    S_TRIM_READ     = 5'd9,
    S_LOCK_WAIT     = 5'd10,
    S_LOCKED        = 5'd11,
    S_STANDBY_HOLD  = 5'd12,
    S_STANDBY       = 5'd13,
    S_WAKE_EN       = 5'd14,
    S_WAKE_HOLD     = 5'd15,
    S_WAKE_RELEASE  = 5'd16,
    S_RELOCK        = 5'd17,
    S_FAIL          = 5'd18,
    S_REF_WAIT      = 5'd19,
    S_HOLDOVER      = 5'd20,
    S_TRIAL_HOLD    = 5'd21,
    S_TRIAL_OFF     = 5'd22,
    S_TRIAL_READ    = 5'd23
  } state_t;

  state_t      state;
  logic [9:0]  timer;
  logic [2:0]  beat;
  logic        returning;
  logic [9:0]  return_timer;
  logic        recheck;
  logic        recovering;

  logic [11:0] count_now;
  logic [11:0] count_last;
  logic [3:0]  delta;
  logic [7:0]  window;
  logic [11:0] acc;
  logic [11:0] total;
  logic        window_end;
  logic        counting;

  logic [2:0]  bit_index;
  logic        band_check;
  logic [7:0]  elapsed;
  logic [1:0]  exact_run;
  logic [3:0]  windows;
  logic [1:0]  resteps;
  logic        acquired;
  logic        trim_sign_read;
  logic [5:0]  rise_sum;
  logic [5:0]  fall_sum;
  logic [5:0]  rise_total;
  logic [5:0]  fall_total;
  logic        under_trimmed;
  logic [7:0]  inwin_run;
  logic [7:0]  lock_cycles;
  logic [3:0]  block;
  logic [3:0]  misses;
  logic signed [4:0] drift;
  logic signed [4:0] drift_next;
  logic signed [4:0] drift_held;
  logic [3:0]  band_kept;
  logic [6:0]  trim_kept;
  logic [1:0]  exact_next;

  logic        calibrating;
  logic [2:0]  trial;
  logic [2:0]  steps;
  logic        searched;
  logic signed [7:0] score;
  logic signed [7:0] score_total;
  logic signed [7:0] last_score;
  logic [7:0]  hits;
  logic [7:0]  hits_total;
  logic [7:0]  last_hits;
  logic        late;
  logic        last_late;
  logic        flipped;
  logic        keep_current;
  logic [7:0]  score_size;
  logic [7:0]  last_size;

  function automatic logic [11:0] gray_to_binary(input logic [11:0] gray);
    logic [11:0] value;
    value[11] = gray[11];
    for (int i = 10; i >= 0; i--)
      value[i] = value[i+1] ^ gray[i];
    return value;
  endfunction

  // feedback count per reference cycle
  assign count_now  = gray_to_binary(count_gray);
  assign delta      = 4'(count_now - count_last);
  assign total      = acc + 12'(delta);
  assign window_end = window == 8'd0;
  assign counting   = state == S_BAND_COUNT || state == S_ACQUIRE || state == S_LOCK_WAIT
                      || state == S_LOCKED || state == S_RELOCK;

  // trim readings
  assign rise_total    = rise_sum + 6'(early_r);
  assign fall_total    = fall_sum + 6'(early_f);
  assign under_trimmed = duty[7] ? (fall_total > rise_total) : (rise_total > fall_total);

  assign band_kept  = (total >= 12'(BAND_TARGET)) ? band & ~(4'd1 << bit_index) : band;
  assign trim_kept  = under_trimmed ? duty[6:0] : duty[6:0] & ~(7'd1 << bit_index);
  assign exact_next = (total != 12'(ACQUIRE_TARGET)) ? 2'd0 : (exact_run == 2'd3) ? 2'd3 : exact_run + 2'd1;

  // cumulative count error against two per cycle
  assign lock_cycles = 8'd8 << lock_length;
  assign drift_next  = drift + $signed({1'b0, delta}) - 5'sd2;
  assign drift_held  = (drift_next > 5'sd7) ? 5'sd7 : (drift_next < -5'sd7) ? -5'sd7 : drift_next;

  // release calibration
  // a late comparison (fb still low at ref2x) counts +1 and an early one -1
  assign score_total = score + (early_r ? -8'sd1 : 8'sd1) + (early_f ? -8'sd1 : 8'sd1);
  assign hits_total  = hits + 8'(inwin);
  assign late        = score_total > 8'sd0;
  assign last_late   = last_score > 8'sd0;
  assign flipped     = searched && late != last_late;
  assign score_size  = late ? score_total : -score_total;
  assign last_size   = last_late ? last_score : -last_score;

  // at a flip, the code nearer zero, then the one with more in-window comparisons, then the early one
  assign keep_current = (score_size != last_size) ? score_size < last_size
                      : (hits_total != last_hits) ? hits_total > last_hits
                      : !late;

  // outputs follow the state one cycle later
  logic d_bias_en, d_en, d_hold, d_preset, d_wake;

  always_comb begin
    d_bias_en = 1'b1;
    d_en      = 1'b1;
    d_hold    = 1'b0;
    d_preset  = 1'b0;
    d_wake    = 1'b1;
    case (state)
      S_OFF: begin
        d_bias_en = 1'b0;
        d_en      = 1'b0;
        d_hold    = 1'b1;
        d_preset  = 1'b1;
        d_wake    = 1'b0;
      end
      S_BIAS: begin
        d_en     = 1'b0;
        d_hold   = 1'b1;
        d_preset = 1'b1;
        d_wake   = 1'b0;
      end
      S_START: begin
        d_hold   = 1'b1;
        d_preset = 1'b1;
        d_wake   = 1'b0;
      end
      S_BAND_SETTLE, S_BAND_COUNT, S_FAIL: begin
        d_hold   = 1'b1;
        d_preset = 1'b1;
      end
      S_STANDBY_HOLD, S_WAKE_EN, S_TRIAL_HOLD: begin
        d_hold = 1'b1;
        d_wake = 1'b0;
      end
      S_STANDBY, S_TRIAL_OFF: begin
        d_en   = 1'b0;
        d_hold = 1'b1;
        d_wake = 1'b0;
      end
      S_WAKE_HOLD: begin
        d_hold = calibrating;
        d_wake = 1'b0;
      end
      S_WAKE_RELEASE:
        d_hold = calibrating;
      S_REF_WAIT, S_HOLDOVER, S_TRIAL_READ:
        d_hold = 1'b1;
      default: ;
    endcase
  end

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      bias_en     <= 1'b0;
      en          <= 1'b0;
      hold        <= 1'b1;
      preset      <= 1'b1;
      wake        <= 1'b0;
      rel         <= 3'd1;
      locked      <= 1'b0;
      lock_armed  <= 1'b0;
      alarm_clear <= 1'b1;
    end else begin
      bias_en     <= d_bias_en;
      en          <= d_en;
      hold        <= d_hold;
      preset      <= d_preset;
      wake        <= d_wake;
      locked      <= state == S_LOCKED;
      lock_armed  <= state == S_LOCKED || state == S_RELOCK || (state == S_WAKE_RELEASE && !calibrating);
      // the code moves only while the dividers are held, a cycle clear of either wake edge
      if (!wake && !d_wake)
        rel <= release_state;
      alarm_clear <= state == S_OFF || state == S_BIAS || state == S_WAKE_HOLD || state == S_STANDBY;
    end

  assign state_code = state;
  assign ref_beat   = beat[2];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state          <= S_OFF;
      timer          <= '0;
      beat           <= '0;
      ref_toggle     <= 1'b0;
      count_last     <= '0;
      window         <= '0;
      acc            <= '0;
      last_count     <= '0;
      win_en         <= 1'b0;
      band           <= 4'd8;
      duty           <= '0;
      release_state  <= 3'd1;
      lost           <= 1'b0;
      cal_done       <= 1'b0;
      cal_fail       <= 1'b0;
      returning      <= 1'b0;
      return_timer   <= '0;
      recheck        <= 1'b0;
      recovering     <= 1'b0;
      bit_index      <= '0;
      band_check     <= 1'b0;
      elapsed        <= '0;
      exact_run      <= '0;
      windows        <= '0;
      resteps        <= '0;
      acquired       <= 1'b0;
      trim_sign_read <= 1'b0;
      rise_sum       <= '0;
      fall_sum       <= '0;
      inwin_run      <= '0;
      block          <= '0;
      misses         <= '0;
      drift          <= '0;
      calibrating    <= 1'b0;
      trial          <= '0;
      steps          <= '0;
      searched       <= 1'b0;
      score          <= '0;
      last_score     <= '0;
      hits           <= '0;
      last_hits      <= '0;
    end else begin
      ref_toggle <= !ref_toggle;
      beat       <= beat + 3'd1;
      count_last <= count_now;
      win_en     <= 1'b0;
      if (timer != 10'd0)
        timer <= timer - 10'd1;
      if (return_timer != 10'd0)
        return_timer <= return_timer - 10'd1;

      // counting windows, 128 cycles in band search and 64 elsewhere
      if (window_end) begin
        if (counting)
          last_count <= total;
        acc        <= '0;
        window     <= (state == S_BAND_COUNT) ? 8'd127 : 8'd63;
      end else begin
        acc    <= total;
        window <= window - 8'd1;
      end

      if (restart || !enable) begin
        state <= S_OFF;
      end else if (alarm && state != S_OFF && state != S_BIAS && state != S_FAIL && state != S_REF_WAIT
                   && state != S_HOLDOVER && state != S_WAKE_HOLD && state != S_STANDBY_HOLD
                   && state != S_STANDBY) begin
        // after calibration a loss is a holdover, before it a new calibration
        // returned is read two cycles late, because its gap can reach this domain a cycle after the alarm,
        // and the relock time-out runs from the first return so that further losses cannot defer it
        if (cal_done) begin
          if (!returning)
            return_timer <= 10'(LOCK_TIMEOUT_CYCLES - 1);
          returning <= 1'b1;
          timer     <= 10'd2;
          state     <= S_HOLDOVER;
        end else begin
          timer <= 10'd2;
          state <= S_REF_WAIT;
        end
      end else begin
        case (state)
          S_OFF: begin
            cal_done  <= 1'b0;
            cal_fail  <= 1'b0;
            lost      <= 1'b0;
            returning   <= 1'b0;
            recovering  <= 1'b0;
            calibrating <= 1'b0;
            resteps     <= '0;
            duty        <= '0;
            timer       <= 10'(BIAS_CYCLES - 1);
            state     <= S_BIAS;
          end

          S_BIAS:
            if (timer == 10'd0) begin
              release_state <= manual_release ? release_code : 3'(CAL_START_CODE);
              timer         <= 10'(WAKE_WAIT_CYCLES - 1);
              state         <= S_START;
            end

          S_START:
            if (timer == 10'd0) begin
              band_check <= 1'b0;
              bit_index  <= 3'd3;
              band       <= manual_band ? band_code : 4'b1000;
              timer      <= 10'(BAND_SETTLE_CYCLES - 1);
              state      <= S_BAND_SETTLE;
            end

          // band search, binary over the four bits
          S_BAND_SETTLE:
            if (timer == 10'd0) begin
              if (manual_band) begin
                elapsed   <= '0;
                exact_run <= '0;
                windows   <= '0;
                window    <= 8'd63;
                acc       <= '0;
                state     <= S_ACQUIRE;
              end else begin
                window <= 8'd127;
                acc    <= '0;
                state  <= S_BAND_COUNT;
              end
            end

          S_BAND_COUNT:
            if (window_end) begin
              if (total < 12'(NO_FB_COUNT)) begin
                state <= S_FAIL;
              end else if (band_check) begin
                if (total > 12'(BAND_TARGET + BAND_TOLERANCE) || total < 12'(BAND_TARGET - BAND_TOLERANCE))
                  state <= S_FAIL;
                else
                  state <= S_ACQUIRE;
              end else begin
                if (bit_index != 3'd0) begin
                  band      <= band_kept | (4'd1 << (bit_index - 3'd1));
                  bit_index <= bit_index - 3'd1;
                  timer     <= 10'(BAND_SETTLE_CYCLES - 1);
                  state     <= S_BAND_SETTLE;
                end else begin
                  band <= band_kept;
                  if (band_kept == 4'd0) begin
                    band_check <= 1'b1;
                    timer      <= 10'(BAND_SETTLE_CYCLES - 1);
                    state      <= S_BAND_SETTLE;
                  end else if (band_kept == 4'd15 && total < 12'(BAND_TARGET - BAND_TOLERANCE)) begin
                    state <= S_FAIL;
                  end else begin
                    state <= S_ACQUIRE;
                  end
                end
              end
              elapsed   <= '0;
              exact_run <= '0;
              windows   <= '0;
              window    <= 8'd63;
            end

          // loop closed: exact count twice in a row, 2 us at least
          S_ACQUIRE: begin
            if (elapsed != 8'hff)
              elapsed <= elapsed + 8'd1;
            if (window_end) begin
              exact_run <= exact_next;
              windows   <= windows + 4'd1;
              if (exact_next >= 2'd2 && elapsed >= 8'(ACQUIRE_MIN_CYCLES - 1)) begin
                acquired <= 1'b1;
                win_en   <= 1'b1;
                state    <= S_WINDOW_STROBE;
              end else if (windows + 4'd1 == 4'(ACQUIRE_WINDOWS)) begin
                acquired <= 1'b0;
                win_en   <= 1'b1;
                state    <= S_WINDOW_STROBE;
              end
            end
          end

          // comparators strobed, outputs read one cycle later
          S_WINDOW_STROBE:
            state <= S_WINDOW_READ;

          S_WINDOW_READ: begin
            elapsed   <= '0;
            exact_run <= '0;
            windows   <= '0;
            window    <= 8'd63;
            acc       <= '0;
            recheck   <= 1'b0;
            if (recheck && (win_lo || win_hi)) begin
              band_check <= 1'b0;
              bit_index  <= 3'd3;
              band       <= manual_band ? band_code : 4'b1000;
              resteps    <= '0;
              timer      <= 10'(BAND_SETTLE_CYCLES - 1);
              state      <= S_BAND_SETTLE;
            end else if (!win_lo && !win_hi) begin
              if (!acquired) begin
                state <= S_FAIL;
              end else if (manual_trim) begin
                duty      <= trim_code;
                if (manual_release)
                  cal_done <= 1'b1;
                inwin_run <= '0;
                timer     <= 10'(LOCK_TIMEOUT_CYCLES - 1);
                state     <= S_LOCK_WAIT;
              end else begin
                duty           <= '0;
                trim_sign_read <= 1'b1;
                timer          <= 10'(TRIM_SETTLE_CYCLES - 1);
                state          <= S_TRIM_SETTLE;
              end
            end else if (resteps == 2'(WINDOW_RESTEPS) || (win_lo && win_hi)
                         || (win_lo && band == 4'd0) || (win_hi && band == 4'd15)) begin
              state <= S_FAIL;
            end else begin
              resteps <= resteps + 2'd1;
              band    <= win_hi ? band + 4'd1 : band - 4'd1;
              state   <= S_ACQUIRE;
            end
          end

          // duty trim: sign from the first reading, then the magnitude bits
          S_TRIM_SETTLE:
            if (timer == 10'd0) begin
              rise_sum <= '0;
              fall_sum <= '0;
              timer    <= 10'(TRIM_READ_CYCLES - 1);
              state    <= S_TRIM_READ;
            end

          S_TRIM_READ: begin
            rise_sum <= rise_total;
            fall_sum <= fall_total;
            if (timer == 10'd0) begin
              if (trim_sign_read) begin
                // rising comparisons early: lengthen the high time
                trim_sign_read <= 1'b0;
                bit_index      <= 3'd6;
                duty           <= {!(rise_total > fall_total), 7'b1000000};
                timer          <= 10'(TRIM_SETTLE_CYCLES - 1);
                state          <= S_TRIM_SETTLE;
              end else begin
                if (bit_index != 3'd0) begin
                  duty[6:0] <= trim_kept | (7'd1 << (bit_index - 3'd1));
                  bit_index <= bit_index - 3'd1;
                  timer     <= 10'(TRIM_SETTLE_CYCLES - 1);
                  state     <= S_TRIM_SETTLE;
                end else begin
                  duty[6:0] <= trim_kept;
                  if (manual_release)
                    cal_done <= 1'b1;
                  inwin_run <= '0;
                  timer     <= 10'(LOCK_TIMEOUT_CYCLES - 1);
                  state     <= S_LOCK_WAIT;
                end
              end
            end
          end

          // lock detect, and the release calibration at the first lock
          // after cal_done a time-out gets one window check and its band steps or trim before fail
          S_LOCK_WAIT: begin
            inwin_run <= inwin ? inwin_run + 8'd1 : 8'd0;
            if (inwin && inwin_run + 8'd1 >= lock_cycles) begin
              block  <= '0;
              misses <= '0;
              drift  <= '0;
              if (cal_done) begin
                recovering <= 1'b0;
                state      <= S_LOCKED;
              end else begin
                calibrating <= 1'b1;
                trial       <= '0;
                steps       <= '0;
                searched    <= 1'b0;
                score       <= '0;
                hits        <= '0;
                timer       <= 10'd1;
                state       <= S_TRIAL_HOLD;
              end
            end else if (timer == 10'd0) begin
              if (cal_done && !recovering) begin
                recovering <= 1'b1;
                resteps    <= '0;
                acquired   <= 1'b1;
                win_en     <= 1'b1;
                state      <= S_WINDOW_STROBE;
              end else begin
                state <= S_FAIL;
              end
            end
          end

          S_LOCKED: begin
            block  <= block + 4'd1;
            misses <= (block == 4'(MISS_BLOCK_CYCLES - 1)) ? 4'd0 : misses + 4'(!inwin);
            drift  <= drift_next;
            if (misses + 4'(!inwin) >= 4'(miss_limit) || drift_next > 5'sd1 || drift_next < -5'sd1) begin
              lost      <= 1'b1;
              inwin_run <= '0;
              timer     <= 10'(LOCK_TIMEOUT_CYCLES - 1);
              state     <= S_LOCK_WAIT;
            end else if (standby) begin
              timer <= 10'd1;
              state <= S_STANDBY_HOLD;
            end
          end

          // standby: hold first, then the oscillator off
          S_STANDBY_HOLD:
            if (timer == 10'd0)
              state <= S_STANDBY;

          // the alarm of a holdover is cleared here, and the wake waits until that clear has arrived
          S_STANDBY:
            if (!standby && !alarm) begin
              timer <= 10'(WAKE_WAIT_CYCLES - 1);
              state <= S_WAKE_EN;
            end

          // wake: oscillator, pump, then realign
          S_WAKE_EN:
            if (timer == 10'd0) begin
              timer <= 10'(PUMP_SETTLE_CYCLES - 1);
              state <= S_WAKE_HOLD;
            end

          S_WAKE_HOLD:
            if (timer == 10'd0) begin
              timer <= 10'(REBASE_CYCLES - 1);
              state <= S_WAKE_RELEASE;
            end

          // the count window restarts here, so that no reported count spans the held dividers
          S_WAKE_RELEASE:
            if (timer == 10'd0) begin
              drift     <= '0;
              inwin_run <= '0;
              window    <= 8'd63;
              acc       <= '0;
              if (calibrating) begin
                timer <= 10'(TRIAL_SKIP_CYCLES + TRIAL_READ_CYCLES - 1);
                state <= S_TRIAL_READ;
              end else begin
                timer <= 10'(LOCK_TIMEOUT_CYCLES - 1);
                state <= S_RELOCK;
              end
            end

          // release trial: standby and wake with the pump held
          S_TRIAL_HOLD:
            if (timer == 10'd0) begin
              timer <= 10'(TRIAL_OFF_CYCLES - 1);
              state <= S_TRIAL_OFF;
            end

          S_TRIAL_OFF:
            if (timer == 10'd0) begin
              timer <= 10'(WAKE_WAIT_CYCLES - 1);
              state <= S_WAKE_EN;
            end

          // the flags are read from eight cycles after wake rises. a comparison made with the dividers
          // still held can be read up to six cycles after, through the realign synchroniser, the
          // sampler's retime past the next ref_clk edge and flag_sync
          S_TRIAL_READ: begin
            if (timer < 10'(TRIAL_READ_CYCLES)) begin
              score <= score_total;
              hits  <= hits_total;
            end
            if (timer == 10'd0) begin
              if (trial != 3'(CAL_TRIALS - 1)) begin
                trial <= trial + 3'd1;
                timer <= 10'd1;
                state <= S_TRIAL_HOLD;
              end else if (score_total == 8'sd0 || flipped || steps == 3'(CAL_STEPS)
                           || (late && release_state == 3'd7) || (!late && release_state == 3'd0)) begin
                // code chosen, then relock through the wake path
                if (flipped && !keep_current)
                  release_state <= last_late ? release_state - 3'd1 : release_state + 3'd1;
                calibrating <= 1'b0;
                cal_done    <= 1'b1;
                timer       <= 10'(PUMP_SETTLE_CYCLES - 1);
                state       <= S_WAKE_HOLD;
              end else begin
                // late: larger code, an earlier first edge
                release_state <= late ? release_state + 3'd1 : release_state - 3'd1;
                last_score    <= score_total;
                last_hits     <= hits_total;
                searched      <= 1'b1;
                steps         <= steps + 3'd1;
                trial         <= '0;
                score         <= '0;
                hits          <= '0;
                timer         <= 10'd1;
                state         <= S_TRIAL_HOLD;
              end
            end
          end

          // loss of lock masked until relocked or timed out
          S_RELOCK: begin
            drift     <= drift_held;
            inwin_run <= inwin ? inwin_run + 8'd1 : 8'd0;
            if (standby) begin
              returning <= 1'b0;
              timer     <= 10'd1;
              state     <= S_STANDBY_HOLD;
            end else if (inwin && inwin_run + 8'd1 >= lock_cycles) begin
              block      <= '0;
              misses     <= '0;
              returning  <= 1'b0;
              recovering <= 1'b0;
              state      <= S_LOCKED;
            end else if (timer == 10'd0 || (returning && return_timer == 10'd0)) begin
              // window check, with the band search in place of the band steps after a reference loss
              lost       <= 1'b1;
              inwin_run  <= '0;
              returning  <= 1'b0;
              recheck    <= returning;
              recovering <= 1'b1;
              resteps    <= '0;
              acquired   <= 1'b1;
              win_en     <= 1'b1;
              state      <= S_WINDOW_STROBE;
            end
          end

          // holdover: pump held until the reference has run four cycles, then the wake path
          // a standby ends the return, so that the wake after it is timed as any other
          S_HOLDOVER:
            if (standby) begin
              returning <= 1'b0;
              timer     <= 10'd1;
              state     <= S_STANDBY_HOLD;
            end else if (timer == 10'd0 && returned) begin
              timer <= 10'(PUMP_SETTLE_CYCLES - 1);
              state <= S_WAKE_HOLD;
            end

          S_FAIL:
            cal_fail <= 1'b1;

          // reference back before cal_done, calibration again from the bias wait
          S_REF_WAIT:
            if (timer == 10'd0 && returned) begin
              calibrating <= 1'b0;
              resteps     <= '0;
              duty        <= '0;
              timer       <= 10'(BIAS_CYCLES - 1);
              state       <= S_BIAS;
            end

          default:
            state <= S_OFF;
        endcase
      end
    end

endmodule
