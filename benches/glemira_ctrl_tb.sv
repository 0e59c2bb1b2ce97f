// =============================================================================
// glemira_ctrl_tb.sv: self-checking testbench of glemira_ctrl and the model
// =============================================================================

`timescale 1ns / 1fs

module glemira_ctrl_tb;

  // ---------------------------------------------------------------- timing
  localparam realtime PERIOD        = 31.25ns;
  localparam int      MODEL_STEPS   = 8;
  localparam int      LONGEST_WAIT  = 4096;

  // The count must cover the longest measured range change (29.3 us to 1% of
  // the final envelope, B to A at tt) with 25% to spare.
  localparam real LEAST_SETTLE_US = 29.3 * 1.25;

  // ---------------------------------------------------------------- stimulus and checks
  localparam real TONE_VOLTS     = 0.05;
  localparam real TONE_A_HZ      = 2.0e6;
  localparam real TONE_B_HZ      = 4.0e6;
  localparam real ENVELOPE_SHARE = 0.01;
  localparam real HOLD_US        = 20.0;
  localparam real FINAL_US       = 1.0;
  localparam real PI             = 3.14159265358979;

  logic clk       = 1'b0;
  logic model_clk = 1'b0;
  logic rst_n     = 1'b0;
  logic range_req = 1'b0;
  logic range_b, ready;
  real  in_i = 0.0, in_q = 0.0, out_i, out_q;

  int failures = 0;
  int checks   = 0;

  glemira_ctrl dut (
    .clk       (clk),
    .rst_n     (rst_n),
    .range_req (range_req),
    .range_b   (range_b),
    .ready     (ready)
  );

  glemira_model #(.DT_S(PERIOD / MODEL_STEPS * 1e-9)) filter (
    .clk     (model_clk),
    .range_b (range_b),
    .in_i    (in_i),
    .in_q    (in_q),
    .out_i   (out_i),
    .out_q   (out_q)
  );

  always #(PERIOD / 2) clk = ~clk;
  always #(PERIOD / MODEL_STEPS / 2) model_clk = ~model_clk;

  task automatic fail(input string what);
    failures++;
    $display("FAIL at %0.3f us: %s", $realtime / 1000.0, what);
  endtask

  // ---------------------------------------------------------------- complex tone
  // A positive-frequency tone at the centre of the range that range_b selects.
  real phase = 0.0;
  real envelope = 0.0;

  always @(posedge model_clk) begin
    phase = phase + 2.0 * PI * (range_b ? TONE_B_HZ : TONE_A_HZ) * PERIOD / MODEL_STEPS * 1e-9;
    if (phase > 2.0 * PI) phase = phase - 2.0 * PI;
    in_i <= TONE_VOLTS * $cos(phase);
    in_q <= TONE_VOLTS * $sin(phase);
    envelope = $sqrt(out_i * out_i + out_q * out_q);
  end

  // ---------------------------------------------------------------- cycle monitor
  // ready must rise the same number of edges after range_b last moved every
  // time, and two edges more after rst_n rises (the reset synchroniser). The
  // first rise sets that number.
  int unsigned cycle = 0;
  int unsigned last_event = 0;
  int unsigned settle_cycles = 0;
  int range_moves = 0;
  int ready_moves = 0;

  always @(posedge clk) cycle++;

  always @(posedge rst_n) last_event = cycle + 2;

  always @(range_b) begin
    range_moves++;
    if (rst_n) begin
      last_event = cycle;
      #0.001;
      if (range_b !== range_req) fail("range_b moved away from range_req");
      if (ready !== 1'b0) fail("ready is high after range_b moved");
    end
  end

  always @(ready) ready_moves++;

  // ready may stay or rise for up to three cycles after range_req moves
  realtime request_time = 0.0;

  task automatic set_request(input logic value);
    range_req    = value;
    request_time = $realtime;
  endtask

  always @(posedge ready) begin
    checks++;
    if (settle_cycles == 0) settle_cycles = cycle - last_event;
    else if (cycle - last_event != settle_cycles)
      fail($sformatf("ready rose %0d cycles after the last change, not %0d", cycle - last_event, settle_cycles));
    if (range_b !== range_req && $realtime - request_time > 3 * PERIOD)
      fail($sformatf("ready rose with range_b unlike range_req, %0.3f ns after it moved", $realtime - request_time));
  end

  // ---------------------------------------------------------------- settled output
  // Nothing changes for HOLD_US after ready rises. The envelope must stay
  // within 1% of its mean over the last FINAL_US of that hold.
  task automatic expect_settled;
    real largest, smallest, total;
    int  count, samples, tail;
    int unsigned timeout;

    timeout = cycle + LONGEST_WAIT;
    while (ready !== 1'b1 && cycle < timeout) @(posedge clk);
    if (ready !== 1'b1) begin
      fail("ready did not rise");
      return;
    end

    samples  = int'(HOLD_US * 1000.0 / (PERIOD / MODEL_STEPS));
    tail     = int'(FINAL_US * 1000.0 / (PERIOD / MODEL_STEPS));
    largest  = 0.0;
    smallest = 1.0e9;
    total    = 0.0;
    for (count = 0; count < samples; count++) begin
      @(posedge model_clk);
      #(PERIOD / MODEL_STEPS / 4);
      if (envelope > largest) largest = envelope;
      if (envelope < smallest) smallest = envelope;
      if (count >= samples - tail) total += envelope;
    end
    total = total / tail;
    checks++;
    if (total < 0.1 * TONE_VOLTS) fail($sformatf("final envelope %g V is too small to judge", total));
    if (largest > total * (1.0 + ENVELOPE_SHARE) || smallest < total * (1.0 - ENVELOPE_SHARE))
      fail($sformatf("envelope %g to %g V when ready rose, final %g V", smallest, largest, total));
  endtask

  // ---------------------------------------------------------------- request latency
  // range_b follows and ready falls at the third edge after range_req moves,
  // which is more than two and at most three periods later.
  realtime latency_least = 1.0e9;
  realtime latency_most  = 0.0;

  task automatic request(input logic value, input realtime phase_offset);
    realtime start, latency;
    int unsigned edges;

    @(posedge clk);
    #(phase_offset);
    set_request(value);
    start = $realtime;
    for (edges = 0; edges < 4; edges++) begin
      @(posedge clk);
      #0.001;
      if (range_b === value && ready === 1'b0) break;
    end
    latency = $realtime - 0.001 - start;
    checks++;
    if (range_b !== value || ready !== 1'b0) begin
      fail($sformatf("no response within three cycles of range_req = %0d", value));
      return;
    end
    if (latency < latency_least) latency_least = latency;
    if (latency > latency_most) latency_most = latency;
    if (latency > 3 * PERIOD) fail($sformatf("range_b followed after %0.2f ns", latency));
    if (latency <= 2 * PERIOD) fail($sformatf("range_b followed after %0.2f ns, inside the synchroniser", latency));
  endtask

  // ---------------------------------------------------------------- withdrawn request
  task automatic pulse(input realtime phase_offset, input realtime width);
    logic value;

    value = range_req;
    @(posedge clk);
    #(phase_offset);
    set_request(~value);
    #(width);
    set_request(value);
  endtask

  task automatic withdrawn(input realtime phase_offset, input realtime width);
    int range_before, ready_before;

    range_before = range_moves;
    ready_before = ready_moves;
    pulse(phase_offset, width);
    repeat (settle_cycles + 8) @(posedge clk);
    checks++;
    if (range_moves != range_before || ready_moves != ready_before)
      fail($sformatf("a request of %0.2f ns at %0.2f ns moved range_b or ready", width, phase_offset));
  endtask

  // ---------------------------------------------------------------- sequence
  initial begin
    int moves;

    // reset
    #(3.3 * PERIOD);
    checks++;
    if (range_b !== 1'b0 || ready !== 1'b0) fail("range_b or ready is not 0 in reset");
    #(0.4 * PERIOD);
    rst_n = 1'b1;
    expect_settled();

    // range changes both ways
    request(1'b1, 0.3 * PERIOD);
    expect_settled();
    request(1'b0, 0.7 * PERIOD);
    expect_settled();

    // sixteen phases of the clock, each in both directions
    for (int step = 0; step < 32; step++) begin
      request(~range_req, ((step / 2) + 0.5) * PERIOD / 16);
      expect_settled();
    end

    // a further request during the count, early and on its last cycle
    request(1'b1, 0.5 * PERIOD);
    repeat (600) @(posedge clk);
    request(1'b0, 0.5 * PERIOD);
    repeat (settle_cycles - 4) @(posedge clk);
    request(1'b1, 0.2 * PERIOD);
    expect_settled();
    request(1'b0, 0.9 * PERIOD);
    repeat (settle_cycles - 3) @(posedge clk);
    request(1'b1, 0.9 * PERIOD);
    expect_settled();

    // withdrawn within the synchroniser, both levels
    for (int step = 0; step < 4; step++) begin
      withdrawn((step + 0.5) * PERIOD / 4, PERIOD / 8);
      withdrawn((step + 0.5) * PERIOD / 4, PERIOD / 2);
      withdrawn((step + 0.5) * PERIOD / 4, 15 * PERIOD / 16);
    end
    request(1'b0, 0.4 * PERIOD);
    expect_settled();
    withdrawn(0.6 * PERIOD, 15 * PERIOD / 16);

    // withdrawn during the count, which must not reload it
    request(1'b1, 0.1 * PERIOD);
    moves = range_moves;
    repeat (100) @(posedge clk);
    pulse(0.45 * PERIOD, 0.9 * PERIOD);
    expect_settled();
    checks++;
    if (range_moves != moves) fail("a request withdrawn during the count moved range_b");

    // asynchronous reset in range B, released with range B still requested
    #(0.37 * PERIOD);
    rst_n = 1'b0;
    #(1.0);
    checks++;
    if (range_b !== 1'b0 || ready !== 1'b0) fail("reset did not clear range_b and ready at once");
    repeat (3) @(posedge clk);
    #(0.55 * PERIOD);
    rst_n = 1'b1;
    expect_settled();

    // reset during the count, released in range A
    request(1'b0, 0.25 * PERIOD);
    repeat (200) @(posedge clk);
    #(0.8 * PERIOD);
    rst_n = 1'b0;
    repeat (2) @(posedge clk);
    #(0.1 * PERIOD);
    rst_n = 1'b1;
    expect_settled();

    // the count itself
    checks++;
    if (settle_cycles * PERIOD / 1000.0 < LEAST_SETTLE_US)
      fail($sformatf("settle count %0.2f us is under %0.2f us", settle_cycles * PERIOD / 1000.0, LEAST_SETTLE_US));

    $display("checks = %0d", checks);
    $display("settle_count_us = %0.3f", settle_cycles * PERIOD / 1000.0);
    $display("ready_fall_least_cycles = %0.3f", latency_least / PERIOD);
    $display("ready_fall_most_cycles = %0.3f", latency_most / PERIOD);
    $display("failures = %0d", failures);
    $finish;
  end

endmodule
