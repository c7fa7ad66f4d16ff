module pll_seq #(
  parameter int BIAS_CYCLES      = 125,
  parameter int WAKE_WAIT_CYCLES = 9
) (
  input  logic clk,
  output logic en
);
endmodule
