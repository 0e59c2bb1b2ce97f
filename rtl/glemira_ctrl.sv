// =============================================================================
// glemira_ctrl.sv: range request synchroniser and settle timer
// =============================================================================

module glemira_ctrl #(
  // The longest measured range change is the B-to-A change at tt, whose
  // envelope comes within 1% of its final value 29.3 us after range_b moves
  // (range_step bench, signoff run signoff/glemira.toml at f780100). 29.3 us
  // plus 25% is 36.6 us; 1280 cycles of 31.25 ns (40.0 us) cover it with 36%.
  parameter int unsigned SETTLE_CYCLES = 1280
) (
  input  logic clk,
  input  logic rst_n,
  input  logic range_req,
  output logic range_b,
  output logic ready
);

  localparam int unsigned COUNT_BITS = $clog2(SETTLE_CYCLES);

  logic [1:0]            reset_sync;
  logic                  reset_n;
  logic [1:0]            request_sync;
  logic                  accept;
  logic [COUNT_BITS-1:0] count;

  // ---------------------------------------------------------------- reset
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};
  end

  assign reset_n = reset_sync[1];

  // ---------------------------------------------------------------- request synchroniser
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) request_sync <= 2'b00;
    else          request_sync <= {request_sync[0], range_req};
  end

  // A new value is taken only while the first stage still holds it, so that a
  // request withdrawn inside the synchroniser leaves range_b and ready alone.
  // The first stage then has one period less the compare's delay to resolve
  // (about 30 ns at 32 MHz), which keeps the latency at three cycles.
  assign accept = (request_sync[1] != range_b) && (request_sync[0] == request_sync[1]);

  // ---------------------------------------------------------------- range and settle timer
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      range_b <= 1'b0;
      ready   <= 1'b0;
      count   <= COUNT_BITS'(SETTLE_CYCLES - 1);
    end else if (accept) begin
      range_b <= request_sync[1];
      ready   <= 1'b0;
      count   <= COUNT_BITS'(SETTLE_CYCLES - 1);
    end else if (count != '0) begin
      count   <= count - 1'b1;
    end else begin
      ready   <= 1'b1;
    end
  end

endmodule
