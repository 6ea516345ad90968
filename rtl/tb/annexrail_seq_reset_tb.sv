// Reset bench of annexrail_seq with unknown inputs
`timescale 1ns / 1ps

module annexrail_seq_reset_tb;

  localparam real PERIOD = 100.0;

  logic       clk;
  logic       rst_n;
  logic       sleep;
  logic [3:0] wake_cycles;
  logic       ea_en;
  logic       pass_en;
  logic       preset;
  logic       thin_en;
  logic       ready;
  logic [4:0] controls;

  annexrail_seq dut (
      .clk        (clk),
      .rst_n      (rst_n),
      .sleep      (sleep),
      .wake_cycles(wake_cycles),
      .ea_en      (ea_en),
      .pass_en    (pass_en),
      .preset     (preset),
      .thin_en    (thin_en),
      .ready      (ready)
  );

  assign controls = {ea_en, pass_en, preset, thin_en, ready};

  // Clock, or a constant X or Z while it is stopped
  logic clock_running = 1'b1;
  logic clock_level = 1'bx;

  always begin
    if (clock_running) begin
      clk = 1'b0;
      #(PERIOD / 2);
      clk = 1'b1;
      #(PERIOD / 2);
    end else begin
      clk = clock_level;
      #(PERIOD / 2);
    end
  end

  // Unknown outputs
  // Every output bit is checked every 10 ns and on every change, from the
  // first assertion of reset on.
  int   unknown_outputs = 0;
  logic watching = 1'b0;

  task automatic check_outputs(input string when);
    for (int bit_index = 0; bit_index < 5; bit_index++) begin
      if ($isunknown(controls[bit_index])) begin
        unknown_outputs++;
        if (unknown_outputs <= 20)
          $display("UNKNOWN at %t, %0s: {ea_en pass_en preset thin_en ready} = %b", $realtime, when, controls);
      end
    end
  endtask

  always #10 if (watching) check_outputs("periodic sample");
  always @(controls) if (watching) check_outputs("output change");

  // Reset with unknown inputs
  // The inputs go unknown 1 ns after reset is asserted, so that the state
  // held before the reset is not disturbed by them.
  task automatic reset_cycle(input logic sleep_in_reset, input logic [3:0] wake_in_reset, input logic clock_in_reset,
                             input logic sleep_after, input logic [3:0] wake_after, input string what);
    rst_n = 1'b0;
    #0.5;
    watching = 1'b1;
    check_outputs({what, ", reset asserted"});
    #0.5;
    sleep       = sleep_in_reset;
    wake_cycles = wake_in_reset;
    if (clock_in_reset !== 1'b1) begin
      clock_level   = clock_in_reset;
      clock_running = 1'b0;
    end
    #(10 * PERIOD);

    clock_running = 1'b1;
    sleep         = sleep_after;
    wake_cycles   = wake_after;
    #(2 * PERIOD + 30.0);
    rst_n = 1'b1;
    #0.5;
    check_outputs({what, ", reset released"});
    #(24 * PERIOD);
  endtask

  initial begin
    $timeformat(-9, 3, " ns", 0);

    // Power-up with every input unknown
    rst_n       = 1'bx;
    sleep       = 1'bx;
    wake_cycles = 4'bxxxx;
    #5;

    reset_cycle(1'bx, 4'bxxxx, 1'b1, 1'b1, 4'd6, "X inputs, clock running, released asleep");
    reset_cycle(1'bz, 4'bzzzz, 1'b1, 1'b0, 4'd0, "Z inputs, clock running, released awake");
    reset_cycle(1'bx, 4'bzzzz, 1'bx, 1'b0, 4'd15, "X sleep, Z wake_cycles, clock at X, asserted in ACTIVE");
    reset_cycle(1'bz, 4'bxxxx, 1'bz, 1'b1, 4'd3, "Z sleep, X wake_cycles, clock at Z, asserted in ACTIVE");
    reset_cycle(1'bx, 4'bx0z1, 1'b1, 1'b0, 4'd9, "X sleep, mixed wake_cycles");

    $display("unknown_outputs = %0d", unknown_outputs);
    $finish;
  end

endmodule
