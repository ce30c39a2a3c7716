`timescale 1ns / 1ps

// Stand-in logic with the ports of kapwake_logic that never starts a burst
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

  assign preset    = 1'b0;
  assign arm       = 1'b0;
  assign coarse    = 7'd0;
  assign fine      = 9'd256;
  assign last      = 6'd23;
  assign locked    = 1'b0;
  assign reg_rdata = 8'd0;

endmodule
