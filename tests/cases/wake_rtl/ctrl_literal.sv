module pll_ctrl (
  input  logic ref_clk,
  output logic en
);
  pll_seq #(.PUMP_SETTLE_CYCLES(6)) seq (
    .clk(ref_clk), .en
  );
endmodule
