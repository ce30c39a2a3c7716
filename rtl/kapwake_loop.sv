`timescale 1ns / 1ps

// Coarse and fine code accumulators, updated once a burst on the capture edge.
// The coarse code follows the count with a dead band of FCW and FCW + 1. Inside
// it the fine accumulator (9 integer and 3 fraction bits) steps bang-bang on the
// early/late decision with a gain that starts at 64 codes and halves on every
// reversal down to 1/8 code. A step past a fine end becomes one coarse step and a
// move of the fine code back by the coarse-to-fine ratio, and the gain restarts at 4 codes.
module kapwake_loop (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       load,
  input  logic       capture,
  input  logic [4:0] fcw_work,
  input  logic [6:0] coarse_init,
  input  logic [8:0] fine_init,
  input  logic [5:0] ratio,
  input  logic [5:0] count,
  input  logic       early,
  output logic [6:0] coarse,
  output logic [8:0] fine
);

  // gain as the exponent of a step in eighths of a code
  localparam logic [3:0] GAIN_ACQUIRE = 4'd9;
  localparam logic [3:0] GAIN_RESTART = 4'd5;
  localparam logic [11:0] ACC_MAX     = 12'hfff;

  logic [6:0]  coarse_q;
  logic [11:0] acc;
  logic [3:0]  gain;
  logic        fine_begun;
  logic        has_direction;
  logic        last_down;

  // preset codes until the first edge after reset
  assign coarse = load ? coarse_init : coarse_q;
  assign fine   = load ? fine_init : acc[11:3];

  // coarse error with the dead band [-1, 1)
  logic [5:0] target;
  logic       slow;
  logic       fast;
  logic       coarse_up;
  logic       coarse_down;

  assign target      = {1'b0, fcw_work};
  assign slow        = count < target;
  assign fast        = count > target + 6'd1;
  assign coarse_up   = slow && coarse_q != 7'd127;
  assign coarse_down = fast && coarse_q != 7'd0;

  // fine step
  logic        down;
  logic        reverse;
  logic [3:0]  gain_step;
  logic [9:0]  delta;
  logic [8:0]  ratio_units;
  logic [12:0] raised;
  logic        over;
  logic        under;

  assign down        = (count > target) || early;
  assign reverse     = has_direction && (down != last_down);
  assign gain_step   = (reverse && gain != 4'd0) ? gain - 4'd1 : gain;
  assign delta       = 10'd1 << gain_step;
  assign ratio_units = {ratio, 3'b000};
  assign raised      = {1'b0, acc} + {3'b000, delta};
  assign over        = !down && raised > {1'b0, ACC_MAX};
  assign under       = down && {3'b000, delta} > {1'b0, acc};

  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      coarse_q      <= 7'd0;
      acc           <= 12'd2048;
      gain          <= GAIN_ACQUIRE;
      fine_begun    <= 1'b0;
      has_direction <= 1'b0;
      last_down     <= 1'b0;
    end else if (load) begin
      coarse_q <= coarse_init;
      acc      <= {fine_init, 3'b000};
    end else if (capture) begin
      if (slow || fast) begin
        // coarse step, fine holds
        if (coarse_up)
          coarse_q <= coarse_q + 7'd1;
        if (coarse_down)
          coarse_q <= coarse_q - 7'd1;
        if (fine_begun && (coarse_up || coarse_down)) begin
          gain          <= GAIN_RESTART;
          has_direction <= 1'b0;
        end
      end else if (over && coarse_q != 7'd127) begin
        // top end: the step is dropped and one coarse step replaces ratio fine codes
        coarse_q      <= coarse_q + 7'd1;
        acc           <= acc - {3'b000, ratio_units};
        gain          <= GAIN_RESTART;
        has_direction <= 1'b0;
        fine_begun    <= 1'b1;
      end else if (under && coarse_q != 7'd0) begin
        // bottom end, the mirror image
        coarse_q      <= coarse_q - 7'd1;
        acc           <= acc + {3'b000, ratio_units};
        gain          <= GAIN_RESTART;
        has_direction <= 1'b0;
        fine_begun    <= 1'b1;
      end else begin
        // bang-bang step, held at the ends of the last coarse code
        if (over)
          acc <= ACC_MAX;
        else if (under)
          acc <= 12'd0;
        else if (down)
          acc <= acc - {2'b00, delta};
        else
          acc <= raised[11:0];
        gain          <= gain_step;
        has_direction <= 1'b1;
        last_down     <= down;
        fine_begun    <= 1'b1;
      end
    end
  end

endmodule
