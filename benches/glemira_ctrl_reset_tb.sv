// =============================================================================
// glemira_ctrl_reset_tb.sv: unknown outputs of glemira_ctrl after reset
// =============================================================================

`timescale 1ns / 1ps

module glemira_ctrl_reset_tb;

  localparam realtime PERIOD = 31.25;
  localparam int      CYCLES = 1400;

  logic clk       = 1'b0;
  logic run_clock = 1'b0;
  logic rst_n;
  logic range_req;
  logic range_b, ready;

  int unknowns = 0;
  int samples  = 0;

  glemira_ctrl dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .range_req (range_req),
    .range_b   (range_b),
    .ready     (ready)
  );

  always #(PERIOD / 2) if (run_clock) clk = ~clk;

  task automatic sample(input string where);
    samples++;
    if ((^{range_b, ready}) === 1'bx) begin
      unknowns++;
      if (unknowns <= 10) $display("unknown at %0.3f ns (%s): range_b %b ready %b", $realtime, where, range_b, ready);
    end
  endtask

  // Every output is sampled at each falling edge once the first reset is in.
  logic watching = 1'b0;

  always @(negedge clk) if (watching) sample("clock");

  initial begin
    // power-up: registers unknown, reset asserted with no clock
    range_req = 1'bx;
    #(2.0);
    rst_n = 1'b0;
    #(1.0);
    sample("reset without a clock");
    range_req = 1'b0;
    watching  = 1'b1;

    // clock in reset, then release in range A
    run_clock = 1'b1;
    repeat (4) @(posedge clk);
    #(0.3 * PERIOD);
    rst_n = 1'b1;
    repeat (CYCLES) @(posedge clk);
    if (ready !== 1'b1) begin
      unknowns++;
      $display("ready is %b, not 1, %0d cycles after reset", ready, CYCLES);
    end

    // reset in range B during the count, released with range B requested
    range_req = 1'b1;
    repeat (100) @(posedge clk);
    #(0.6 * PERIOD);
    rst_n = 1'b0;
    #(1.0);
    sample("reset during the count");
    repeat (3) @(posedge clk);
    #(0.2 * PERIOD);
    rst_n = 1'b1;
    repeat (CYCLES) @(posedge clk);

    // reset while the clock is stopped
    run_clock = 1'b0;
    #(PERIOD);
    rst_n = 1'b0;
    #(1.0);
    sample("reset with the clock stopped");
    run_clock = 1'b1;
    repeat (2) @(posedge clk);
    #(0.5 * PERIOD);
    rst_n = 1'b1;
    repeat (20) @(posedge clk);

    $display("reset_samples = %0d", samples);
    $display("reset_unknowns = %0d", unknowns);
    $finish;
  end

endmodule
