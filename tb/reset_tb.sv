`timescale 1ps/1ps

module reset_tb;

  logic       rst_n;
  logic       ref_clk = 1'b0;
  logic       fb = 1'b0;
  logic       early_r = 1'b0;
  logic       early_f = 1'b0;
  logic       inwin = 1'b0;
  logic       dn_late = 1'b0;
  logic       win_lo = 1'b0;
  logic       win_hi = 1'b0;
  logic       pclk = 1'b0;
  logic       psel = 1'b0;
  logic       penable = 1'b0;
  logic       pwrite = 1'b0;
  logic [3:0] paddr = 4'h0;
  logic [7:0] pwdata = 8'h00;

  logic [7:0] prdata;
  logic       bias_en, en, hold, preset, wake, win_en, locked;
  logic [3:0] band;
  logic [7:0] duty;
  logic [1:0] icp;
  logic [2:0] rel;

  int unknown = 0;
  int samples = 0;

  pll_ctrl dut (.*);

  function automatic int unknown_bits(input logic [31:0] value);
    int n = 0;
    for (int i = 0; i < 32; i++)
      if (value[i] === 1'bx || value[i] === 1'bz)
        n++;
    return n;
  endfunction

  task automatic sample();
    unknown += unknown_bits({prdata, bias_en, en, hold, preset, wake, win_en, band, duty, icp, rel, locked});
    samples++;
  endtask

  task automatic pclk_cycles(input int n);
    repeat (n) begin
      #10000 pclk = 1'b1;
      #10000 pclk = 1'b0;
      sample();
    end
  endtask

  task automatic ref_cycles(input int n);
    repeat (n) begin
      #8000 ref_clk = 1'b1;
      #4000 fb = !fb;
      #4000 ref_clk = 1'b0;
      fb = !fb;
      sample();
    end
  endtask

  initial begin
    // reset, no clocks
    rst_n = 1'b0;
    #1000 sample();

    // bus clock only, reading every address
    for (int address = 0; address < 16; address++) begin
      psel  = 1'b1;
      paddr = 4'(address);
      pclk_cycles(1);
      penable = 1'b1;
      pclk_cycles(1);
      psel    = 1'b0;
      penable = 1'b0;
    end

    // reference running under reset
    ref_cycles(8);

    // reset released without a reference
    rst_n = 1'b1;
    pclk_cycles(8);
    psel  = 1'b1;
    paddr = 4'h4;
    pclk_cycles(2);
    psel  = 1'b0;

    // reset released with the reference running
    ref_cycles(8);
    pclk_cycles(4);

    $display("samples = %0d", samples);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
