module pll_ctrl #(
  parameter int WAKE_WAIT_CYCLES = 11
) (
  input  logic ref_clk,
  output logic en
);
  pll_seq #(.WAKE_WAIT_CYCLES(WAKE_WAIT_CYCLES * 2)) seq (
    .clk(ref_clk), .en
  );
endmodule
