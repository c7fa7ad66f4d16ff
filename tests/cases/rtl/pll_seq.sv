module pll_seq #(
  parameter int BIAS_CYCLES         = 125,
  parameter int WAKE_WAIT_CYCLES    = 13,  // vco start
  parameter int PUMP_SETTLE_CYCLES  = 7,
  parameter int BAND_SETTLE_CYCLES  = 19,
  parameter int BAND_TARGET         = 256,
  parameter int ACQUIRE_MIN_CYCLES  = 125,
  parameter int ACQUIRE_WINDOWS     = 8,
  parameter int WINDOW_RESTEPS      = 2,
  /* trim */
  parameter int TRIM_SETTLE_CYCLES  = 10'd13,
  parameter int TRIM_READ_CYCLES    = 2 * 16
) (
  input  logic clk
);
  logic [7:0] lock_cycles;
  assign lock_cycles = 8'd8 << lock_length;
  always_ff @(posedge clk)
    window <= (state == S_BAND_COUNT) ? 8'd127 : 8'd63;
endmodule
