// =============================================================================
// glemira_model_twotone_tb.sv: complex two-tone transient of the model
// =============================================================================
// Two positive-frequency tones of +amplitude=V peak differential each, at
// 1.95 and 2.05 MHz in range A or twice that in range B (+range_b=1), go
// through the model for 30 us. The outputs go to twotone.txt, one row a step.
module glemira_model_twotone_tb;

  localparam real DT_S   = 1.0 / 256.0e6;
  localparam real TWO_PI = 6.283185307179586;
  localparam real F1     = 1.95e6;
  localparam real F2     = 2.05e6;
  localparam real LENGTH = 30.0e-6;

  logic clk = 1'b0;
  logic range_b = 1'b0;
  real  in_i = 0.0;
  real  in_q = 0.0;
  real  out_i;
  real  out_q;

  glemira_model #(.DT_S(DT_S)) dut (.clk, .range_b, .in_i, .in_q, .out_i, .out_q);

  initial begin
    int  file;
    int  range_value;
    real amplitude;
    real scale;
    real time_s;

    if (!$value$plusargs("amplitude=%f", amplitude)) $fatal(1, "no +amplitude=");
    if (!$value$plusargs("range_b=%d", range_value)) range_value = 0;
    range_b = range_value != 0;
    scale = range_b ? 2.0 : 1.0;

    file = $fopen("twotone.txt", "w");
    if (file == 0) $fatal(1, "cannot open twotone.txt");
    $fwrite(file, "time vi vq\n");
    for (int step = 0; step * DT_S < LENGTH; step++) begin
      time_s = step * DT_S;
      in_i = amplitude * ($cos(TWO_PI * scale * F1 * time_s) + $cos(TWO_PI * scale * F2 * time_s));
      in_q = amplitude * ($sin(TWO_PI * scale * F1 * time_s) + $sin(TWO_PI * scale * F2 * time_s));
      #1 clk = 1'b1;
      #1 clk = 1'b0;
      $fwrite(file, "%.12e %.12e %.12e\n", time_s, out_i, out_q);
    end
    $fclose(file);
    $finish;
  end

endmodule
