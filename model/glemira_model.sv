// =============================================================================
// glemira_model.sv: real-number model of the Glemira filter
// =============================================================================
module glemira_model #(
  parameter real   DT_S        = 1.0 / 256.0e6,
  parameter string SPREAD_FILE = ""
) (
  input  logic clk,
  input  logic range_b,
  input  real  in_i,
  input  real  in_q,
  output real  out_i,
  output real  out_q
);

  `include "glemira_params.svh"

  // ---------------------------------------------------------------- state layout
  // Fourteen states for each section and path: the two node voltages, the
  // voltages on the two nodes' loss branches, the two cascode output
  // currents, and the lagged output current of every transconductor that
  // feeds the section's two summing nodes.
  localparam int V1         = 0;
  localparam int V2         = 1;
  localparam int LOSS1      = 2;
  localparam int LOSS2      = 3;
  localparam int CASCODE1   = 4;
  localparam int CASCODE2   = 5;
  localparam int GM1        = 6;
  localparam int GM2        = 7;
  localparam int GQ         = 8;
  localparam int GM4        = 9;
  localparam int GC_MAIN1   = 10;
  localparam int GC_CANCEL1 = 11;
  localparam int GC_MAIN2   = 12;
  localparam int GC_CANCEL2 = 13;
  localparam int PER_PATH   = 14;
  localparam int STATES     = 4 * PER_PATH;

  localparam real TWO_PI   = 6.283185307179586;

  // ---------------------------------------------------------------- mismatch
  // Relative errors of each path's transconductors and node capacitances,
  // zero unless SPREAD_FILE names a file of four lines (section 1 I and Q,
  // then section 2), each of the SPREAD_TERMS values in the order below.
  localparam int SPREAD_GM1        = 0;
  localparam int SPREAD_GM2        = 1;
  localparam int SPREAD_GQ         = 2;
  localparam int SPREAD_GM4        = 3;
  localparam int SPREAD_GC_MAIN1   = 4;
  localparam int SPREAD_GC_CANCEL1 = 5;
  localparam int SPREAD_GC_MAIN2   = 6;
  localparam int SPREAD_GC_CANCEL2 = 7;
  localparam int SPREAD_C1         = 8;
  localparam int SPREAD_C2         = 9;
  localparam int SPREAD_TERMS      = 10;

  real spread [4][SPREAD_TERMS];

  typedef real state_t [STATES];

  // first state of a section (0, 1) and path (0 for I, 1 for Q)
  function automatic int base(int section, int path);
    return (2 * section + path) * PER_PATH;
  endfunction

  // ---------------------------------------------------------------- parameters per range
  function automatic real pick(logic range, real a, real b);
    return range ? b : a;
  endfunction

  function automatic real gm1(logic range, int section);
    if (section == 0) return pick(range, GM1_1_A, GM1_1_B);
    return pick(range, GM1_2_A, GM1_2_B);
  endfunction
  function automatic real gm1_tau(logic range, int section);
    if (section == 0) return pick(range, GM1_1_TAU_A, GM1_1_TAU_B);
    return pick(range, GM1_2_TAU_A, GM1_2_TAU_B);
  endfunction
  function automatic real gm1_k3(logic range, int section);
    if (section == 0) return pick(range, GM1_1_K3_A, GM1_1_K3_B);
    return pick(range, GM1_2_K3_A, GM1_2_K3_B);
  endfunction

  function automatic real gm2(logic range, int section);
    if (section == 0) return pick(range, GM2_1_A, GM2_1_B);
    return pick(range, GM2_2_A, GM2_2_B);
  endfunction
  function automatic real gm2_tau(logic range, int section);
    if (section == 0) return pick(range, GM2_1_TAU_A, GM2_1_TAU_B);
    return pick(range, GM2_2_TAU_A, GM2_2_TAU_B);
  endfunction
  function automatic real gm2_k3(logic range, int section);
    if (section == 0) return pick(range, GM2_1_K3_A, GM2_1_K3_B);
    return pick(range, GM2_2_K3_A, GM2_2_K3_B);
  endfunction

  function automatic real gq(logic range, int section);
    if (section == 0) return pick(range, GQ_1_A, GQ_1_B);
    return pick(range, GQ_2_A, GQ_2_B);
  endfunction
  function automatic real gq_tau(logic range, int section);
    if (section == 0) return pick(range, GQ_1_TAU_A, GQ_1_TAU_B);
    return pick(range, GQ_2_TAU_A, GQ_2_TAU_B);
  endfunction
  function automatic real gq_k3(logic range, int section);
    if (section == 0) return pick(range, GQ_1_K3_A, GQ_1_K3_B);
    return pick(range, GQ_2_K3_A, GQ_2_K3_B);
  endfunction

  function automatic real gm4(logic range, int section);
    if (section == 0) return pick(range, GM4_1_A, GM4_1_B);
    return pick(range, GM4_2_A, GM4_2_B);
  endfunction
  function automatic real gm4_tau(logic range, int section);
    if (section == 0) return pick(range, GM4_1_TAU_A, GM4_1_TAU_B);
    return pick(range, GM4_2_TAU_A, GM4_2_TAU_B);
  endfunction
  function automatic real gm4_k3(logic range, int section);
    if (section == 0) return pick(range, GM4_1_K3_A, GM4_1_K3_B);
    return pick(range, GM4_2_K3_A, GM4_2_K3_B);
  endfunction

  // Node positions: node 1 and node 2 of each section.
  function automatic real node_c(logic range, int section, int node);
    case (2 * section + node)
      0:       return pick(range, C_N1_1_A, C_N1_1_B);
      1:       return pick(range, C_N2_1_A, C_N2_1_B);
      2:       return pick(range, C_N1_2_A, C_N1_2_B);
      default: return pick(range, C_N2_2_A, C_N2_2_B);
    endcase
  endfunction
  function automatic real node_g(logic range, int section, int node);
    case (2 * section + node)
      0:       return pick(range, G_N1_1_A, G_N1_1_B);
      1:       return pick(range, G_N2_1_A, G_N2_1_B);
      2:       return pick(range, G_N1_2_A, G_N1_2_B);
      default: return pick(range, G_N2_2_A, G_N2_2_B);
    endcase
  endfunction
  function automatic real node_gamma(logic range, int section, int node);
    case (2 * section + node)
      0:       return pick(range, GAMMA_N1_1_A, GAMMA_N1_1_B);
      1:       return pick(range, GAMMA_N2_1_A, GAMMA_N2_1_B);
      2:       return pick(range, GAMMA_N1_2_A, GAMMA_N1_2_B);
      default: return pick(range, GAMMA_N2_2_A, GAMMA_N2_2_B);
    endcase
  endfunction
  function automatic real node_phf(logic range, int section, int node);
    case (2 * section + node)
      0:       return pick(range, PHF_N1_1_A, PHF_N1_1_B);
      1:       return pick(range, PHF_N2_1_A, PHF_N2_1_B);
      2:       return pick(range, PHF_N1_2_A, PHF_N1_2_B);
      default: return pick(range, PHF_N2_2_A, PHF_N2_2_B);
    endcase
  endfunction

  function automatic real node_c_loss(logic range, int section, int node);
    case (2 * section + node)
      0:       return pick(range, C_LOSS_N1_1_A, C_LOSS_N1_1_B);
      1:       return pick(range, C_LOSS_N2_1_A, C_LOSS_N2_1_B);
      2:       return pick(range, C_LOSS_N1_2_A, C_LOSS_N1_2_B);
      default: return pick(range, C_LOSS_N2_2_A, C_LOSS_N2_2_B);
    endcase
  endfunction
  function automatic real node_r_loss(logic range, int section, int node);
    case (2 * section + node)
      0:       return pick(range, R_LOSS_N1_1_A, R_LOSS_N1_1_B);
      1:       return pick(range, R_LOSS_N2_1_A, R_LOSS_N2_1_B);
      2:       return pick(range, R_LOSS_N1_2_A, R_LOSS_N1_2_B);
      default: return pick(range, R_LOSS_N2_2_A, R_LOSS_N2_2_B);
    endcase
  endfunction

  // Gc of the drawn pair at each node, main and cancelling parts
  function automatic real gc_main(logic range, int section, int node);
    case (2 * section + node)
      0:       return pick(range, GC_MAIN_N1_1_A, GC_MAIN_N1_1_B);
      1:       return pick(range, GC_MAIN_N2_1_A, GC_MAIN_N2_1_B);
      2:       return pick(range, GC_MAIN_N1_2_A, GC_MAIN_N1_2_B);
      default: return pick(range, GC_MAIN_N2_2_A, GC_MAIN_N2_2_B);
    endcase
  endfunction
  function automatic real gc_cancel(logic range, int section, int node);
    case (2 * section + node)
      0:       return pick(range, GC_CANCEL_N1_1_A, GC_CANCEL_N1_1_B);
      1:       return pick(range, GC_CANCEL_N2_1_A, GC_CANCEL_N2_1_B);
      2:       return pick(range, GC_CANCEL_N1_2_A, GC_CANCEL_N1_2_B);
      default: return pick(range, GC_CANCEL_N2_2_A, GC_CANCEL_N2_2_B);
    endcase
  endfunction

  // ---------------------------------------------------------------- node equations
  // transconductor output current toward which its lag settles
  function automatic real drive(real gm, real k3, real v, real cubic);
    return gm * (v + cubic * k3 * v * v * v);
  endfunction

  // Right-hand side of the state equations. cubic = 0 gives the linear part.
  //   tau di/dt            = Gm (v + k3 v^3) - i                 each transconductor
  //   dic/dt / (2 pi phf)  = sum / (1 + gamma) - ic               cascode transfer
  //   C dv/dt              = ic - g_o v - (v - vl) / R_loss        integrator node
  //   C_loss dvl/dt        = (v - vl) / R_loss                     its loss branch
  //   sum1 = Gm1 vin - Gm2 v2 - Gq v1 -/+ (Gc_main - Gc_cancel) v1'
  //   sum2 = Gm4 v1               -/+ (Gc_main - Gc_cancel) v2'
  // The node's loss rises with frequency; the series R-C branch gives it the
  // slope measured at f_IF, which sets where the -3 dB edges fall.
  function automatic void derivative(input state_t x, input real vin_i, input real vin_q, input logic range,
                                     input real cubic, output state_t dx);
    int  at;
    int  other;
    real sign;
    real vin;
    real v1;
    real v2;
    real main_k3;
    real main_tau;
    real cancel_k3;
    real cancel_tau;
    real sum1;
    real sum2;
    real loss1;
    real loss2;
    real offsets [SPREAD_TERMS];

    main_k3    = pick(range, GC_MAIN_K3_A, GC_MAIN_K3_B);
    main_tau   = pick(range, GC_MAIN_TAU_A, GC_MAIN_TAU_B);
    cancel_k3  = pick(range, GC_CANCEL_K3_A, GC_CANCEL_K3_B);
    cancel_tau = pick(range, GC_CANCEL_TAU_A, GC_CANCEL_TAU_B);

    for (int section = 0; section < 2; section++) begin
      for (int path = 0; path < 2; path++) begin
        at = base(section, path);
        other = base(section, 1 - path);
        sign = path == 0 ? -1.0 : 1.0;
        if (section == 1) vin = x[base(0, path) + V2];
        else vin = path == 0 ? vin_i : vin_q;
        v1 = x[at + V1];
        v2 = x[at + V2];
        offsets = spread[2 * section + path];

        // transconductors
        dx[at + GM1] = (drive(gm1(range, section) * (1.0 + offsets[SPREAD_GM1]), gm1_k3(range, section),
                              vin, cubic) - x[at + GM1]) / gm1_tau(range, section);
        dx[at + GM2] = (drive(gm2(range, section) * (1.0 + offsets[SPREAD_GM2]), gm2_k3(range, section),
                              v2, cubic) - x[at + GM2]) / gm2_tau(range, section);
        dx[at + GQ] = (drive(gq(range, section) * (1.0 + offsets[SPREAD_GQ]), gq_k3(range, section),
                             v1, cubic) - x[at + GQ]) / gq_tau(range, section);
        dx[at + GM4] = (drive(gm4(range, section) * (1.0 + offsets[SPREAD_GM4]), gm4_k3(range, section),
                              v1, cubic) - x[at + GM4]) / gm4_tau(range, section);
        dx[at + GC_MAIN1] = (drive(gc_main(range, section, 0) * (1.0 + offsets[SPREAD_GC_MAIN1]), main_k3,
                                   x[other + V1], cubic) - x[at + GC_MAIN1]) / main_tau;
        dx[at + GC_CANCEL1] = (drive(gc_cancel(range, section, 0) * (1.0 + offsets[SPREAD_GC_CANCEL1]),
                                     cancel_k3, x[other + V1], cubic) - x[at + GC_CANCEL1]) / cancel_tau;
        dx[at + GC_MAIN2] = (drive(gc_main(range, section, 1) * (1.0 + offsets[SPREAD_GC_MAIN2]), main_k3,
                                   x[other + V2], cubic) - x[at + GC_MAIN2]) / main_tau;
        dx[at + GC_CANCEL2] = (drive(gc_cancel(range, section, 1) * (1.0 + offsets[SPREAD_GC_CANCEL2]),
                                     cancel_k3, x[other + V2], cubic) - x[at + GC_CANCEL2]) / cancel_tau;

        // summing nodes and cascodes
        sum1 = x[at + GM1] - x[at + GM2] - x[at + GQ] + sign * (x[at + GC_MAIN1] - x[at + GC_CANCEL1]);
        sum2 = x[at + GM4] + sign * (x[at + GC_MAIN2] - x[at + GC_CANCEL2]);
        dx[at + CASCODE1] = TWO_PI * node_phf(range, section, 0)
                            * (sum1 / (1.0 + node_gamma(range, section, 0)) - x[at + CASCODE1]);
        dx[at + CASCODE2] = TWO_PI * node_phf(range, section, 1)
                            * (sum2 / (1.0 + node_gamma(range, section, 1)) - x[at + CASCODE2]);

        // integrator nodes
        loss1 = (v1 - x[at + LOSS1]) / node_r_loss(range, section, 0);
        loss2 = (v2 - x[at + LOSS2]) / node_r_loss(range, section, 1);
        dx[at + LOSS1] = loss1 / node_c_loss(range, section, 0);
        dx[at + LOSS2] = loss2 / node_c_loss(range, section, 1);
        dx[at + V1] = (x[at + CASCODE1] - node_g(range, section, 0) * v1 - loss1)
                      / (node_c(range, section, 0) * (1.0 + offsets[SPREAD_C1]));
        dx[at + V2] = (x[at + CASCODE2] - node_g(range, section, 1) * v2 - loss2)
                      / (node_c(range, section, 1) * (1.0 + offsets[SPREAD_C2]));
      end
    end
  endfunction

  // ---------------------------------------------------------------- trapezoidal step
  // x(n+1) = x(n) + K DT/2 (f(x(n), u(n)) + f(x(n), u(n+1))), K = (I - DT/2 J)^-1
  // with J the Jacobian of the linear part. This is the exact trapezoidal
  // step of the linear equations, and the cubic terms enter explicitly.
  real step_matrix [2][STATES][STATES];

  function automatic real magnitude(real value);
    return value < 0.0 ? -value : value;
  endfunction

  initial begin
    state_t probe;
    state_t column;
    real    work [STATES][2 * STATES];
    real    swap;
    real    scale;
    real    factor;
    int     file;

    // The mismatch is read here, ahead of the step matrices that depend on it.
    foreach (spread[path, term]) spread[path][term] = 0.0;
    if (SPREAD_FILE != "") begin
      file = $fopen(SPREAD_FILE, "r");
      if (file == 0) $fatal(1, "cannot open %s", SPREAD_FILE);
      foreach (spread[path, term])
        if ($fscanf(file, "%f", spread[path][term]) != 1) $fatal(1, "%s: too few values", SPREAD_FILE);
      $fclose(file);
    end

    for (int range = 0; range < 2; range++) begin
      for (int col = 0; col < STATES; col++) begin
        foreach (probe[index]) probe[index] = 0.0;
        probe[col] = 1.0;
        derivative(probe, 0.0, 0.0, range == 1, 0.0, column);
        for (int row = 0; row < STATES; row++) begin
          work[row][col] = (row == col ? 1.0 : 0.0) - 0.5 * DT_S * column[row];
          work[row][STATES + col] = row == col ? 1.0 : 0.0;
        end
      end

      // Gauss-Jordan, each column's largest entry swapped up as it is met
      for (int col = 0; col < STATES; col++) begin
        for (int row = col + 1; row < STATES; row++) begin
          if (magnitude(work[row][col]) > magnitude(work[col][col])) begin
            for (int k = 0; k < 2 * STATES; k++) begin
              swap = work[col][k];
              work[col][k] = work[row][k];
              work[row][k] = swap;
            end
          end
        end
        scale = work[col][col];
        for (int k = 0; k < 2 * STATES; k++) work[col][k] = work[col][k] / scale;
        for (int row = 0; row < STATES; row++) begin
          if (row != col) begin
            factor = work[row][col];
            for (int k = 0; k < 2 * STATES; k++) work[row][k] = work[row][k] - factor * work[col][k];
          end
        end
      end

      for (int row = 0; row < STATES; row++)
        for (int col = 0; col < STATES; col++)
          step_matrix[range][row][col] = work[row][STATES + col];
    end
  end

  // ---------------------------------------------------------------- state update
  state_t state;
  state_t now_slope;
  state_t next_slope;
  state_t next_state;
  real    last_i;
  real    last_q;

  initial begin
    foreach (state[index]) state[index] = 0.0;
    last_i = 0.0;
    last_q = 0.0;
  end

  always_comb begin
    derivative(state, last_i, last_q, range_b, 1.0, now_slope);
    derivative(state, in_i, in_q, range_b, 1.0, next_slope);
    for (int row = 0; row < STATES; row++) begin
      next_state[row] = state[row];
      for (int col = 0; col < STATES; col++)
        next_state[row] += step_matrix[range_b][row][col] * 0.5 * DT_S * (now_slope[col] + next_slope[col]);
    end
  end

  always_ff @(posedge clk) begin
    state  <= next_state;
    last_i <= in_i;
    last_q <= in_q;
  end

  assign out_i = state[base(1, 0) + V2];
  assign out_q = state[base(1, 1) + V2];

endmodule
