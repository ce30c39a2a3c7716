`timescale 1ns / 1ps

// Burst logic of the duty-cycled PLL, clocked on the REF falling edge. The sequencer
// raises preset and arm for each burst and marks the capture edge, on which the
// loop turns the ring's edge count and early/late bit into new coarse and fine codes.
module kapwake_logic (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [4:0] fcw,
  input  logic [4:0] n,
  input  logic [6:0] coarse_init,
  input  logic [8:0] fine_init,
  input  logic [5:0] ratio,
  input  logic [5:0] count,
  input  logic       early,
  output logic       preset,
  output logic       arm,
  output logic [6:0] coarse,
  output logic [8:0] fine,
  output logic [5:0] last
);

  logic       load;
  logic       capture;
  logic [4:0] fcw_work;

  kapwake_sequencer sequencer (
    .clk      (clk),
    .rst_n    (rst_n),
    .fcw      (fcw),
    .n        (n),
    .preset   (preset),
    .arm      (arm),
    .load     (load),
    .capture  (capture),
    .fcw_work (fcw_work)
  );

  kapwake_loop loop (
    .clk         (clk),
    .rst_n       (rst_n),
    .load        (load),
    .capture     (capture),
    .fcw_work    (fcw_work),
    .coarse_init (coarse_init),
    .fine_init   (fine_init),
    .ratio       (ratio),
    .count       (count),
    .early       (early),
    .coarse      (coarse),
    .fine        (fine)
  );

  assign last = {1'b0, fcw_work} - 6'd1;

endmodule
