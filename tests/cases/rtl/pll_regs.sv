module pll_regs (
  input logic pclk
);
  always_ff @(posedge pclk or negedge rst_sync_n)
    if (!rst_sync_n)
      lock_length    <= 2'd2;
    else if (write)
      lock_length <= pwdata[5:4];
endmodule
