`timescale 1ns / 1ps

// four-state reset test: iverilog -g2012 -I DIR_OF_GAIN_TABLE tb/reset_test.sv rtl/*.sv
module reset_test;

  logic        clk100 = 1'b0;
  logic        rst_n = 1'b1;
  logic        fbq = 1'b0;
  logic        zclk = 1'b0;
  logic        win_lo = 1'b0;
  logic        win_hi = 1'b0;
  logic [3:0]  reg_addr = 4'h1;
  logic        reg_write = 1'b0;
  logic [15:0] reg_wdata = 16'h0000;
  logic [15:0] reg_rdata;
  logic        bias_en, ldo_en, vco_en, gmc_en, pump_en, preset_en;
  logic [1:0]  preset_sel;
  logic [5:0]  band, vbcode;
  logic [2:0]  wcode;
  logic        range, nsel, rstb;
  logic [2:0]  vref_trim;
  logic        lock;

  pll_ctrl dut (.*);

  always #5 clk100 = !clk100;
  always #10 fbq = !fbq;
  always #37 zclk = !zclk;

  logic [45:0] outputs;
  logic [45:0] unknown = '0;
  int unknown_outputs;

  assign outputs = {reg_rdata, bias_en, ldo_en, vco_en, gmc_en, pump_en, preset_en, preset_sel, band, vbcode, wcode,
                    range, nsel, rstb, vref_trim, lock};

  task automatic sample();
    for (int index = 0; index < $bits(outputs); index++)
      if (outputs[index] === 1'bx || outputs[index] === 1'bz) unknown[index] = 1'b1;
  endtask

  initial begin
    #23 rst_n = 1'b0;
    #2 sample();
    repeat (3) @(posedge clk100);
    #1 sample();
    rst_n = 1'b1;
    repeat (4) @(posedge clk100);
    #1 sample();

    unknown_outputs = 0;
    for (int index = 0; index < $bits(outputs); index++) unknown_outputs += unknown[index];
    $display("outputs = %b", outputs);
    $display("logic.unknown_outputs = %0d", unknown_outputs);
    if (unknown_outputs != 0) $fatal(1, "%0d output bits unknown after reset", unknown_outputs);
    $finish;
  end

endmodule
