// =============================================================================
// glemira_ctrl_cosim.sv: glemira_ctrl with vector ports for ngspice d_cosim
// =============================================================================

`timescale 1ns / 1ps

// d_cosim hands the first node of each list to the vector's leftmost bit, so
// the vectors count up from the left to keep the deck's order. One vector each
// way keeps that order whatever the co-simulator does with separate ports.
module glemira_ctrl_cosim (
  input  logic [0:2] inputs,
  output logic [0:1] outputs
);

  glemira_ctrl control (
    .clk       (inputs[0]),
    .rst_n     (inputs[1]),
    .range_req (inputs[2]),
    .range_b   (outputs[0]),
    .ready     (outputs[1])
  );

endmodule
