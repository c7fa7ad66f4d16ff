module pll_ctrl (
  input  logic ref_clk,
  output logic en
);
  pll_seq seq (
    .clk(ref_clk), .en
  );
endmodule
