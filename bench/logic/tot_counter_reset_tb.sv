`timescale 1ps / 1ps

// Reset test of tot_counter
//
// Every input is unknown until reset is applied, and clk and trigger_n stay unknown for a while
// under reset. From 1 ns after reset is applied until 300 clocks after its release, with two
// pulses in that span, every output is read each nanosecond; an output counts once if any of its
// bits was ever unknown or floating.
module tot_counter_reset_tb;

  localparam longint PERIOD = 20000;
  localparam int SPAN_CLOCKS = 300;
  localparam int EXPECTED_CHECKS = 300 * 20;

  logic        clk;
  logic        rst_n;
  logic        trigger_n;
  logic        clock_running;
  logic [15:0] count;
  logic        valid;
  logic        busy;
  logic        overflow;

  tot_counter dut (
      .clk(clk),
      .rst_n(rst_n),
      .trigger_n(trigger_n),
      .count(count),
      .valid(valid),
      .busy(busy),
      .overflow(overflow)
  );

  always #(PERIOD / 2) if (clock_running) clk = ~clk;

  // unknown outputs
  logic checking;
  logic [3:0] unknown;
  int checks;
  int measurements;

  always #1000 begin
    if (checking) begin
      checks = checks + 1;
      if (!unknown[0] && $isunknown(count)) $display("count unknown at %0t ps: %b", $time, count);
      if (!unknown[1] && $isunknown(valid)) $display("valid unknown at %0t ps", $time);
      if (!unknown[2] && $isunknown(busy)) $display("busy unknown at %0t ps", $time);
      if (!unknown[3] && $isunknown(overflow)) $display("overflow unknown at %0t ps", $time);
      unknown = unknown | {$isunknown(overflow), $isunknown(busy), $isunknown(valid), $isunknown(count)};
    end
  end

  always @(posedge clk) if (valid === 1'b1) measurements = measurements + 1;

  initial begin
    int index;
    clk = 1'bx;
    rst_n = 1'bx;
    trigger_n = 1'bx;
    clock_running = 1'b0;
    checking = 1'b0;
    unknown = 4'b0000;
    checks = 0;
    measurements = 0;
    #100500;

    // reset under unknown clock and trigger
    rst_n = 1'b0;
    #1000;
    checking = 1'b1;
    #40000;
    clk = 1'b0;
    clock_running = 1'b1;
    #(3 * PERIOD);
    trigger_n = 1'b1;
    #(3 * PERIOD);
    rst_n = 1'b1;

    // two pulses after release
    #(10 * PERIOD);
    trigger_n = 1'b0;
    #(5 * PERIOD);
    trigger_n = 1'b1;
    #(20 * PERIOD);
    trigger_n = 1'b0;
    #(40 * PERIOD);
    trigger_n = 1'b1;
    #((SPAN_CLOCKS - 75) * PERIOD);
    checking = 1'b0;

    if (checks < EXPECTED_CHECKS) $fatal(1, "the reset test made %0d checks, fewer than %0d", checks, EXPECTED_CHECKS);
    if (measurements != 2) $fatal(1, "the reset test saw %0d measurements after release, 2 expected", measurements);
    $display("unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
