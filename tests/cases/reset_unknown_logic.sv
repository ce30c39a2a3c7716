`timescale 1ns / 1ps

// Stand-in for kapwake_logic with known unknowns after reset: coarse has no
// reset (7 bits), and nothing drives reg_rdata at 0xE (8 bits), so the reset
// test must read 15.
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
  output wire  [7:0] reg_rdata
);

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      preset <= 1'b0;
      arm    <= 1'b0;
      fine   <= 9'd256;
      last   <= 6'd23;
      locked <= 1'b0;
    end
  end

  always_ff @(negedge clk)
    if (reg_write)
      coarse <= reg_wdata[6:0];

  assign reg_rdata = reg_addr == 4'hE ? 8'bz : {2'b00, count};

endmodule
