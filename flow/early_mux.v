// Techmap for flow/early_mux.tcl: one Yosys $mux of any width as kit
// multiplexers, one a bit (X = S ? A1 : A0).
module \$mux (A, B, S, Y);
  parameter WIDTH = 1;
  input  [WIDTH-1:0] A;
  input  [WIDTH-1:0] B;
  input              S;
  output [WIDTH-1:0] Y;
  genvar i;
  generate
    for (i = 0; i < WIDTH; i = i + 1) begin : bit
      sky130_fd_sc_hd__mux2_1 early_mux (.A0(A[i]), .A1(B[i]), .S(S), .X(Y[i]));
    end
  endgenerate
endmodule
