// Reset test of the SAR controller: every output must be known once pd or a low supply_ok has reset it.
`timescale 1ns / 1ps

module sar_ctrl_reset_tb;

  logic clk = 1'b0;
  logic pd = 1'b0;
  logic en = 1'b1;
  logic supply_ok = 1'b1;
  logic cmp = 1'b0;
  logic [4:0] code;
  logic bias_en, filter_en, cal_en, rst, chop, strobe, cal_done;

  always #10 clk = ~clk;

  sar_ctrl dut (.*);

  int unknown = 0;

  task automatic sample(input string when);
    logic [11:0] outputs;
    outputs = {code, bias_en, filter_en, cal_en, rst, chop, strobe, cal_done};
    if ($isunknown(outputs)) begin
      unknown += $countbits(outputs, 'x, 'z);
      $display("unknown outputs %b %s", outputs, when);
    end
  endtask

  initial begin
    // RESET FROM AN UNKNOWN STATE
    // With +supply_first, pd stays low and only the supply monitor resets the flops.
    if ($test$plusargs("supply_first")) #1 supply_ok = 1'b0;
    else #1 pd = 1'b1;
    repeat (10) begin
      @(negedge clk);
      sample("in reset");
    end

    // RELEASE AND RUN
    pd = 1'b0;
    supply_ok = 1'b1;
    repeat (80) begin
      @(negedge clk);
      sample("after power-down");
    end

    // SUPPLIES INVALID WITH PD LOW
    supply_ok = 1'b0;
    repeat (5) begin
      @(negedge clk);
      sample("while supply_ok is low");
    end
    supply_ok = 1'b1;
    repeat (80) begin
      @(negedge clk);
      sample("after supply_ok");
    end

    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

endmodule
