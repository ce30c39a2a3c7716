`timescale 1ns / 1ps

// Register block. A write lands on the clk falling edge with reg_write high. A
// value out of range, or any write to a read-only or unmapped address, is refused,
// keeps the old value and sets the sticky error bit. The loop sees only registered
// values, and accepted pulses for one cycle after each write that is not refused.
module kapwake_registers (
  input  logic       clk,
  input  logic       rst_n,
  input  logic [3:0] reg_addr,
  input  logic [7:0] reg_wdata,
  input  logic       reg_write,
  output logic [7:0] reg_rdata,

  // read-back
  input  logic [6:0] coarse,
  input  logic [8:0] fine,
  input  logic [5:0] count,
  input  logic       locked,
  input  logic       searching,
  input  logic       failed,

  // settings
  output logic       enable,
  output logic       manual,
  output logic [4:0] fcw,
  output logic [4:0] n,
  output logic [3:0] gain_acquire,
  output logic [3:0] gain_restart,
  output logic [7:0] ratio,
  output logic [7:0] cpc,
  output logic [6:0] manual_coarse,
  output logic [8:0] manual_fine,
  output logic       accepted
);

  localparam logic [3:0] ADDR_CTRL         = 4'h0;
  localparam logic [3:0] ADDR_FCW          = 4'h1;
  localparam logic [3:0] ADDR_N            = 4'h2;
  localparam logic [3:0] ADDR_GAIN         = 4'h3;
  localparam logic [3:0] ADDR_RATIO        = 4'h4;
  localparam logic [3:0] ADDR_CPC          = 4'h5;
  localparam logic [3:0] ADDR_MCOARSE      = 4'h6;
  localparam logic [3:0] ADDR_MFINE_LO     = 4'h7;
  localparam logic [3:0] ADDR_MFINE_HI     = 4'h8;
  localparam logic [3:0] ADDR_CODE_COARSE  = 4'h9;
  localparam logic [3:0] ADDR_CODE_FINE_LO = 4'hA;
  localparam logic [3:0] ADDR_CODE_FINE_HI = 4'hB;
  localparam logic [3:0] ADDR_COUNT        = 4'hC;
  localparam logic [3:0] ADDR_STATUS       = 4'hD;

  logic       error;
  logic       refused;
  logic [3:0] field_acquire;
  logic [3:0] field_restart;
  logic [7:0] read_word [16];

  assign field_acquire = reg_wdata[3:0];
  assign field_restart = reg_wdata[7:4];

  // write check
  always_comb begin
    case (reg_addr)
      ADDR_CTRL, ADDR_RATIO, ADDR_CPC, ADDR_MCOARSE, ADDR_MFINE_LO, ADDR_MFINE_HI,
      ADDR_STATUS:
        refused = 1'b0;
      ADDR_FCW:
        refused = reg_wdata < 8'd15 || reg_wdata > 8'd24;
      ADDR_N:
        refused = reg_wdata < 8'd2 || reg_wdata > 8'd16;
      ADDR_GAIN:
        refused = field_acquire > 4'd9 || field_restart > 4'd9;
      default:
        refused = 1'b1;
    endcase
  end

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      enable        <= 1'b0;
      manual        <= 1'b0;
      fcw           <= 5'd24;
      n             <= 5'd4;
      gain_acquire  <= 4'd9;
      gain_restart  <= 4'd5;
      ratio         <= 8'd20;
      cpc           <= 8'd4;
      manual_coarse <= 7'd0;
      manual_fine   <= 9'd256;
      error         <= 1'b0;
      accepted      <= 1'b0;
    end else begin
      accepted <= reg_write && !refused;

      if (reg_write && refused) begin
        error <= 1'b1;
      end else if (reg_write) begin
        case (reg_addr)
          ADDR_CTRL:     {manual, enable} <= reg_wdata[1:0];
          ADDR_FCW:      fcw <= reg_wdata[4:0];
          ADDR_N:        n <= reg_wdata[4:0];
          ADDR_GAIN:     {gain_restart, gain_acquire} <= reg_wdata;
          ADDR_RATIO:    ratio <= reg_wdata;
          ADDR_CPC:      cpc <= reg_wdata;
          ADDR_MCOARSE:  manual_coarse <= reg_wdata[6:0];
          ADDR_MFINE_LO: manual_fine[7:0] <= reg_wdata;
          ADDR_MFINE_HI: manual_fine[8] <= reg_wdata[0];
          ADDR_STATUS:   if (reg_wdata[3]) error <= 1'b0;
          default:       ;
        endcase
      end
    end
  end

  // read-back
  assign read_word[ADDR_CTRL]         = {6'd0, manual, enable};
  assign read_word[ADDR_FCW]          = {3'd0, fcw};
  assign read_word[ADDR_N]            = {3'd0, n};
  assign read_word[ADDR_GAIN]         = {gain_restart, gain_acquire};
  assign read_word[ADDR_RATIO]        = ratio;
  assign read_word[ADDR_CPC]          = cpc;
  assign read_word[ADDR_MCOARSE]      = {1'b0, manual_coarse};
  assign read_word[ADDR_MFINE_LO]     = manual_fine[7:0];
  assign read_word[ADDR_MFINE_HI]     = {7'd0, manual_fine[8]};
  assign read_word[ADDR_CODE_COARSE]  = {1'b0, coarse};
  assign read_word[ADDR_CODE_FINE_LO] = fine[7:0];
  assign read_word[ADDR_CODE_FINE_HI] = {7'd0, fine[8]};
  assign read_word[ADDR_COUNT]        = {2'd0, count};
  assign read_word[ADDR_STATUS]       = {4'd0, error, failed, searching, locked};
  assign read_word[4'hE]              = 8'd0;
  assign read_word[4'hF]              = 8'd0;
  assign reg_rdata                    = read_word[reg_addr];

endmodule
