`timescale 1ns / 1ps

// Burst logic of the duty-cycled PLL, every register on the REF falling edge. The
// register block holds the settings, the sequencer raises PRESET and ARM for each
// burst and marks the capture edge, and on that edge the loop turns the ring's
// edge count and early/late bit into the next coarse and fine codes.
// ngspice's d_cosim binds these ports by position, so their order is fixed.
module kapwake_logic (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_write,
  input  logic [5:0] count,
  input  logic       early,
  output logic       preset,
  output logic       arm,
  output logic [6:0] coarse,
  output logic [8:0] fine,
  output logic [5:0] last,
  output logic       locked,
  output logic [7:0] reg_rdata
);

  logic       enable;
  logic       manual;
  logic [4:0] fcw;
  logic [4:0] n;
  logic [3:0] gain_acquire;
  logic [3:0] gain_restart;
  logic [7:0] ratio;
  logic [7:0] cpc;
  logic [6:0] manual_coarse;
  logic [8:0] manual_fine;
  logic       accepted;
  logic       capture;
  logic       begin_run;
  logic [5:0] count_seen;
  logic       searching;
  logic       failed;

  kapwake_registers registers (
    .clk           (clk),
    .rst_n         (rst_n),
    .reg_addr      (reg_addr),
    .reg_wdata     (reg_wdata),
    .reg_write     (reg_write),
    .reg_rdata     (reg_rdata),
    .coarse        (coarse),
    .fine          (fine),
    .count         (count_seen),
    .locked        (locked),
    .searching     (searching),
    .failed        (failed),
    .enable        (enable),
    .manual        (manual),
    .fcw           (fcw),
    .n             (n),
    .gain_acquire  (gain_acquire),
    .gain_restart  (gain_restart),
    .ratio         (ratio),
    .cpc           (cpc),
    .manual_coarse (manual_coarse),
    .manual_fine   (manual_fine),
    .accepted      (accepted)
  );

  kapwake_sequencer sequencer (
    .clk       (clk),
    .rst_n     (rst_n),
    .enable    (enable),
    .n         (n),
    .preset    (preset),
    .arm       (arm),
    .capture   (capture),
    .begin_run (begin_run)
  );

  kapwake_loop loop (
    .clk           (clk),
    .rst_n         (rst_n),
    .capture       (capture),
    .begin_run     (begin_run),
    .enable        (enable),
    .manual        (manual),
    .accepted      (accepted),
    .fcw           (fcw),
    .gain_acquire  (gain_acquire),
    .gain_restart  (gain_restart),
    .ratio         (ratio),
    .cpc           (cpc),
    .manual_coarse (manual_coarse),
    .manual_fine   (manual_fine),
    .count         (count),
    .early         (early),
    .coarse        (coarse),
    .fine          (fine),
    .last          (last),
    .count_seen    (count_seen),
    .locked        (locked),
    .searching     (searching),
    .failed        (failed)
  );

endmodule
