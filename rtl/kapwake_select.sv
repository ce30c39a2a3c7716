`timescale 1ns / 1ps

// Next state of the loop, picked by the count and then by early from four
// candidates that were computed while the burst ran. It is kept as its own
// module so that synthesis can neither fold it into the candidate logic nor
// pull early into flop enables, and early stays one multiplexer from the flops.
(* keep_hierarchy *)
module kapwake_select #(
  parameter int WIDTH = 1
) (
  input  logic [WIDTH-1:0] slow,
  input  logic [WIDTH-1:0] up,
  input  logic [WIDTH-1:0] down,
  input  logic [WIDTH-1:0] fast,
  input  logic             below,
  input  logic             at_fcw,
  input  logic             above_one,
  input  logic             early,
  output logic [WIDTH-1:0] next
);

  logic [WIDTH-1:0] inside_early;
  logic [WIDTH-1:0] inside_late;
  logic [WIDTH-1:0] outside;
  logic [WIDTH-1:0] if_early;
  logic [WIDTH-1:0] if_late;

  // count: below, FCW, FCW + 1 or above
  assign outside      = below ? slow : fast;
  assign inside_early = down;
  assign inside_late  = at_fcw ? up : down;
  assign if_early     = (at_fcw || above_one) ? inside_early : outside;
  assign if_late      = (at_fcw || above_one) ? inside_late : outside;

  // early, last
  assign next = early ? if_early : if_late;

endmodule
