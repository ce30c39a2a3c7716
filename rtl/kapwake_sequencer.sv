`timescale 1ns / 1ps

// Burst sequencer on the REF falling edge. A phase counter runs from 0 to N - 1,
// where phase 0 follows the edge that raises ARM, phase 1 the edge that lowers it,
// and the edge that leaves phase 1 captures the count. PRESET is high in phases
// N - 1, 0 and 1, so it leads the start edge by a cycle and a half and never falls
// at N = 2 or 3. A new N is taken on the capture edge and spaces the next burst.
module kapwake_sequencer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       enable,
  input  logic [4:0] n,
  output logic       preset,
  output logic       arm,
  output logic       capture,
  output logic       begin_run
);

  logic [3:0] phase_q, phase_d;
  logic [4:0] n_work_q, n_work_d;
  logic       running_q, running_d;
  logic       armed_q, armed_d;
  logic       preset_d;
  logic       arm_d;

  // armed_q keeps the first pass through phase 1 at N = 2 from capturing
  // before any burst has run
  assign capture   = running_q && armed_q && phase_q == 4'd1;
  assign begin_run = enable && !running_q;

  always_comb begin
    n_work_d  = (capture || !running_q) ? n : n_work_q;
    running_d = enable;
    armed_d   = 1'b0;
    phase_d   = 4'd0;

    if (enable && !running_q) begin
      phase_d = 4'(n_work_d - 5'd1);
    end else if (enable) begin
      phase_d = ({1'b0, phase_q} + 5'd1 >= n_work_d) ? 4'd0 : phase_q + 4'd1;
      armed_d = armed_q || phase_d == 4'd0;
    end

    arm_d    = running_d && phase_d == 4'd0;
    preset_d = running_d && (phase_d <= 4'd1 || {1'b0, phase_d} == n_work_d - 5'd1);
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase_q   <= 4'd0;
      n_work_q  <= 5'd4;
      running_q <= 1'b0;
      armed_q   <= 1'b0;
      preset    <= 1'b0;
      arm       <= 1'b0;
    end else begin
      phase_q   <= phase_d;
      n_work_q  <= n_work_d;
      running_q <= running_d;
      armed_q   <= armed_d;
      preset    <= preset_d;
      arm       <= arm_d;
    end
  end

endmodule
