// Reset test of the mode controller, for the RTL and for the gate-level netlist. It drives a
// start-up, PWM and PFM with EN falling and rising twice, and counts the output bits that are
// unknown at each clock edge from the first clock after EN rises.
`timescale 1ns / 1ps

module reset_tb;

  localparam real STEP = 31.25;
  localparam real TICK = 16 * STEP;
  localparam logic [1:0] MODE_START = 2'd1, MODE_PWM = 2'd2, MODE_PFM = 2'd3;

  logic clk = 1'b0, enable = 1'b0;
  logic trip = 1'b0, zero = 1'b0, above = 1'b0, low_clamp = 1'b0, above_entry = 1'b0;
  wire n_on, p_on, pwm_en, preset, ramp_reset;
  wire [1:0] tap_select, mode;

  mode_controller dut (.*);

  always #(STEP / 2) clk = !clk;

  // comparators: trip 150 ns into MN, zero 100 ns into MP
  always @(posedge n_on) begin
    zero = 1'b0;
    #150;
    if (n_on === 1'b1) trip = 1'b1;
  end
  always @(negedge n_on) trip <= #1 1'b0;
  always @(posedge p_on) begin
    #100;
    if (p_on === 1'b1) zero = 1'b1;
  end

  // unknown output bits, from the first clock after EN rises
  int unknown_outputs = 0;
  logic counting = 1'b0;
  wire [8:0] outputs = {n_on, p_on, pwm_en, preset, tap_select, ramp_reset, mode};
  always @(posedge enable) begin
    @(posedge clk);
    counting = 1'b1;
  end
  always @(clk) begin
    #1;
    if (counting)
      for (int i = 0; i < 9; i++)
        if ($isunknown(outputs[i])) unknown_outputs++;
  end

  logic seen_start = 1'b0, seen_pwm = 1'b0, seen_pfm = 1'b0;
  always @(mode) begin
    if (mode === MODE_START) seen_start = 1'b1;
    if (mode === MODE_PWM) seen_pwm = 1'b1;
    if (mode === MODE_PFM) seen_pfm = 1'b1;
  end

  int missed = 0;
  task automatic wait_mode(input logic [1:0] wanted, input int max_ticks);
    int clocks;
    clocks = 0;
    while (mode !== wanted && clocks < 16 * max_ticks) begin
      @(negedge clk);
      clocks++;
    end
    if (mode !== wanted) begin
      missed++;
      $display("mode %0d not reached at %0.3f ns", wanted, $realtime);
    end
  endtask

  task automatic ticks(input real count);
    #(count * TICK);
  endtask

  initial begin
    repeat (5) @(negedge clk);
    enable = 1'b1;

    // start-up from an empty output into PWM
    wait_mode(MODE_START, 8);
    ticks(3);
    above = 1'b1;
    ticks(1.5);
    above = 1'b0;
    ticks(4);
    above = 1'b1;
    wait_mode(MODE_PWM, 6);
    above = 1'b0;
    ticks(4);

    // light load into PFM, idle, a run, and back into PWM
    low_clamp = 1'b1;
    wait_mode(MODE_PFM, 40);
    low_clamp = 1'b0;
    above = 1'b1;
    above_entry = 1'b1;
    ticks(4);
    above = 1'b0;
    ticks(4);
    above = 1'b1;
    ticks(2);
    above = 1'b0;
    above_entry = 1'b0;
    wait_mode(MODE_PWM, 6);
    ticks(3);

    // EN low in MN's phase, then a charged restart into PFM
    @(posedge n_on);
    #50;
    enable = 1'b0;
    above = 1'b1;
    above_entry = 1'b1;
    repeat (5) @(negedge clk);
    enable = 1'b1;
    wait_mode(MODE_PFM, 8);
    ticks(4);
    above = 1'b0;

    // EN low in MP's phase, then an empty restart into start-up
    @(posedge p_on);
    #20;
    enable = 1'b0;
    repeat (3) @(negedge clk);
    above_entry = 1'b0;
    enable = 1'b1;
    wait_mode(MODE_START, 8);
    ticks(4);

    finish_test();
  end

  initial begin
    #1ms;
    $display("reset test stopped at its time limit");
    missed++;
    finish_test();
  end

  task automatic finish_test();
    $display("unknown_outputs = %0d", unknown_outputs);
    $display("incomplete_sequences = %0d", missed != 0 || !(seen_start && seen_pwm && seen_pfm));
    $display("reset test ended");
    $finish;
  endtask

endmodule
