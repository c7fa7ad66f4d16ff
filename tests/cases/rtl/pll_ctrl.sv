module pll_ctrl #(
  parameter int WAKE_WAIT_CYCLES = 13
) (
  input logic ref_clk
);
  pll_seq #(.WAKE_WAIT_CYCLES(WAKE_WAIT_CYCLES)) seq (
    .clk(ref_clk)
  );
endmodule
