// =============================================================================
// glemira_model_tb.sv: impulse responses of the model, both ranges
// =============================================================================
// Four copies of the model each take one input sample of IMPULSE volts, on
// the I or the Q input, in range A or range B. Their outputs go to
// impulse.txt, one row a step, from which glemira/model.py forms the
// quadrature responses. The input is small so that the cubic terms stay
// out of the linear response.
module glemira_model_tb #(
  parameter string SPREAD_FILE = ""
);

  localparam real DT_S    = 1.0 / 256.0e6;
  localparam real IMPULSE = 1.0e-3;
  localparam int  STEPS   = 8192;

  logic clk = 1'b0;
  real  drive = 0.0;
  real  out_i [4];
  real  out_q [4];

  glemira_model #(.DT_S(DT_S), .SPREAD_FILE(SPREAD_FILE)) range_a_i (.clk, .range_b(1'b0), .in_i(drive), .in_q(0.0),
                                           .out_i(out_i[0]), .out_q(out_q[0]));
  glemira_model #(.DT_S(DT_S), .SPREAD_FILE(SPREAD_FILE)) range_a_q (.clk, .range_b(1'b0), .in_i(0.0), .in_q(drive),
                                           .out_i(out_i[1]), .out_q(out_q[1]));
  glemira_model #(.DT_S(DT_S), .SPREAD_FILE(SPREAD_FILE)) range_b_i (.clk, .range_b(1'b1), .in_i(drive), .in_q(0.0),
                                           .out_i(out_i[2]), .out_q(out_q[2]));
  glemira_model #(.DT_S(DT_S), .SPREAD_FILE(SPREAD_FILE)) range_b_q (.clk, .range_b(1'b1), .in_i(0.0), .in_q(drive),
                                           .out_i(out_i[3]), .out_q(out_q[3]));

  initial begin
    int file;
    file = $fopen("impulse.txt", "w");
    if (file == 0) $fatal(1, "cannot open impulse.txt");
    $fwrite(file, "step dt_s impulse_v a_i_i a_i_q a_q_i a_q_q b_i_i b_i_q b_q_i b_q_q\n");
    drive = IMPULSE;
    for (int step = 0; step < STEPS; step++) begin
      #1 clk = 1'b1;
      #1 clk = 1'b0;
      drive = 0.0;
      $fwrite(file, "%0d %.9e %.9e %.12e %.12e %.12e %.12e %.12e %.12e %.12e %.12e\n", step, DT_S, IMPULSE,
              out_i[0], out_q[0], out_i[1], out_q[1], out_i[2], out_q[2], out_i[3], out_q[3]);
    end
    $fclose(file);
    $finish;
  end

endmodule
