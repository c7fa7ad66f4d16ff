module pll_seq #(
  parameter int BIAS_CYCLES        = 125,
  parameter int WAKE_WAIT_CYCLES   = 9,  // oscillator start
  parameter int PUMP_SETTLE_CYCLES = 4
) (
  input  logic clk,
  output logic en
);
endmodule
