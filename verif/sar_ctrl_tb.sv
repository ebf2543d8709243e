// Self-checking testbench of the SAR controller around a behavioural replica and comparator.
`timescale 1ns / 1ps

module sar_ctrl_tb;

  // CLOCK AND PINS

  logic clk = 1'b0;
  logic pd = 1'b0;
  logic en = 1'b0;
  logic supply_ok = 1'b1;
  logic cmp = 1'b0;
  logic [4:0] code;
  logic bias_en, filter_en, cal_en, rst, chop, strobe, cal_done;

  always #10 clk = ~clk;

  sar_ctrl dut (.*);

  // REPLICA AND COMPARATOR MODEL
  // The ramp passes the threshold when the trial code, less the half LSB taken off during
  // calibration, gives more Gm than the target. The decision is latched on strobe.

  real target = 9.0;
  real sweep[7] = '{-3.0, 0.2, 8.49, 8.51, 15.5, 30.6, 40.0};
  always @(posedge strobe) #3 cmp = (real'(code) - 0.5) > target;

  // CHECKS

  int failures = 0;
  int checks = 0;

  task automatic check(input bit condition, input string what);
    checks++;
    if (!condition) begin
      failures++;
      $display("FAIL at %0t ns: %s", $time, what);
    end
  endtask

  function automatic int expected_code(real value);
    int rounded;
    rounded = $rtoi(value + 0.5 + 64.0) - 64;
    if (rounded < 0) return 0;
    if (rounded > 31) return 31;
    return rounded;
  endfunction

  // trial shape: 2 reset, 2 integrate, 2 chopped, 1 strobe with chop still high
  int high_rst = 0, high_chop = 0, high_strobe = 0, strobe_unchopped = 0, trials = 0;
  always @(posedge clk) begin
    if (rst) high_rst++;
    if (chop) high_chop++;
    if (strobe) high_strobe++;
    if (strobe && !chop) strobe_unchopped++;
  end
  always @(negedge strobe) trials++;

  task automatic calibrate(input real value, input int max_cycles, input string name);
    int cycles;
    int filter_on, replica_on, first_reset;
    target = value;
    high_rst = 0; high_chop = 0; high_strobe = 0; strobe_unchopped = 0; trials = 0;
    cycles = 0;
    filter_on = -1; replica_on = -1; first_reset = -1;
    while (!cal_done && cycles < max_cycles) begin
      @(posedge clk);
      cycles++;
      #1;
      if (filter_en && filter_on < 0) filter_on = cycles;
      if (cal_en && replica_on < 0) replica_on = cycles;
      if (rst && first_reset < 0) first_reset = cycles;
    end
    check(filter_on >= 20 && replica_on >= 20,
          $sformatf("%s: filter on after %0d cycles and replica after %0d, at least 20 for the DAC lines", name, filter_on, replica_on));
    check(filter_on > 0 && filter_on < first_reset && replica_on > 0 && replica_on < first_reset,
          $sformatf("%s: filter and replica on before the first trial", name));
    check(cal_done, {name, ": cal_done within the cycle budget"});
    #1;
    check(code == expected_code(value), $sformatf("%s: code %0d for target %0.2f, expected %0d", name, code, value, expected_code(value)));
    check(trials == 5, $sformatf("%s: %0d trials", name, trials));
    check(high_rst == 10 && high_chop == 15 && high_strobe == 5 && strobe_unchopped == 0,
          $sformatf("%s: trial shape rst %0d chop %0d strobe %0d", name, high_rst, high_chop, high_strobe));
    check(filter_en && !cal_en, {name, ": filter on and replica off in run"});
  endtask

  task automatic hold_in_run(input string name);
    logic [4:0] held;
    held = code;
    target = 31.0 - target;
    repeat (100) begin
      @(posedge clk);
      check(code == held && cal_done && !rst && !chop && !strobe, {name, ": code and outputs held in run"});
    end
  endtask

  initial begin
    $timeformat(-9, 0, " ns", 0);

    // an edge of pd is needed: a level held from time zero fires no always_ff in simulation
    #1 pd = 1'b1;

    // power-down holds the reset state
    repeat (5) @(posedge clk);
    #1;
    check(code == 5'd14 && !bias_en && !filter_en && !cal_en && !cal_done, "reset state in power-down");

    // wake from power-down with en already high
    en = 1'b1;
    @(negedge clk) pd = 1'b0;
    calibrate(13.3, 70, "first wake-up");
    hold_in_run("first run");

    // run to standby and back: the fall of en must be seen while the core clock is stopped
    en = 1'b0;
    repeat (6) @(posedge clk);
    #1;
    check(!cal_done && !filter_en && !cal_en && bias_en, "standby after en falls in run");
    en = 1'b1;
    calibrate(4.6, 70, "second wake-up");
    hold_in_run("second run");

    // ends of the range and rounding
    for (int index = 0; index < 7; index++) begin
      en = 1'b0;
      repeat (4) @(posedge clk);
      en = 1'b1;
      calibrate(sweep[index], 70, $sformatf("target %0.2f", sweep[index]));
    end

    // pd during a trial returns to the reset state at once
    en = 1'b0;
    repeat (4) @(posedge clk);
    en = 1'b1;
    repeat (40) @(posedge clk);
    pd = 1'b1;
    #1;
    check(code == 5'd14 && !bias_en && !filter_en && !cal_en && !rst && !strobe && !cal_done, "pd during a trial resets");
    @(negedge clk) pd = 1'b0;
    calibrate(21.2, 70, "wake-up after pd in a trial");

    // supply_ok low resets like pd, with pd low
    supply_ok = 1'b0;
    #1;
    check(!filter_en && !cal_done && code == 5'd14, "supply_ok low resets");
    repeat (3) @(posedge clk);
    supply_ok = 1'b1;
    calibrate(7.7, 70, "wake-up after supply_ok");

    $display("checks = %0d", checks);
    $display("failures = %0d", failures);
    $finish;
  end

  initial begin
    #100000;
    $display("failures = %0d", failures + 1000);
    $display("FAIL: time-out");
    $finish;
  end

endmodule
