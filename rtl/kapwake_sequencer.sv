`timescale 1ns / 1ps

// Burst sequencer on the REF falling edge. Edges are numbered from the start edge
// (edge 0, preset and arm rise), arm falls on edge 1, and edge 2 captures the count.
// FCW and N enter their working registers on the capture edge or on the first edge
// after reset, and the new N places the next start, so at N = 2 the capture edge
// is also edge 0 of the next burst.
module kapwake_sequencer (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [4:0] fcw,
  input  logic [4:0] n,
  output logic       preset,
  output logic       arm,
  output logic       load,
  output logic       capture,
  output logic [4:0] fcw_work
);

  logic [4:0] phase;
  logic [4:0] n_work;
  logic [4:0] fcw_q;
  logic       loaded;
  logic       start;
  logic [4:0] phase_next;

  assign load     = !loaded;
  assign capture  = (phase == 5'd2);
  assign start    = (phase == 5'd0) || (capture && n == 5'd2);
  assign fcw_work = loaded ? fcw_q : fcw;

  // next edge number
  always_comb begin
    if (start)
      phase_next = 5'd1;
    else if (capture)
      phase_next = (n == 5'd3) ? 5'd0 : 5'd3;
    else if (phase >= 5'd3 && phase + 5'd1 >= n_work)
      phase_next = 5'd0;
    else
      phase_next = phase + 5'd1;
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      phase  <= 5'd0;
      preset <= 1'b0;
      arm    <= 1'b0;
      loaded <= 1'b0;
      fcw_q  <= 5'd24;
      n_work <= 5'd4;
    end else begin
      loaded <= 1'b1;
      phase  <= phase_next;

      // working registers
      if (load || capture) begin
        fcw_q  <= fcw;
        n_work <= n;
      end

      // preset and arm
      if (start) begin
        preset <= 1'b1;
        arm    <= 1'b1;
      end else if (phase == 5'd1) begin
        arm <= 1'b0;
      end else if (capture) begin
        preset <= 1'b0;
      end
    end
  end

endmodule
