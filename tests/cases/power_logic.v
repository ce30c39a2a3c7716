/* A small netlist in the form that Yosys writes, for the power bench's converter tests */

(* keep_hierarchy = 1 *)
module \$paramod\pair\WIDTH=2 (in, out);
  input [1:0] in;
  wire [1:0] in;
  output out;
  wire out;
  cell_nand2 u0 (
    .A(in[1]),
    .B(in[0]),
    .Y(out)
  );
endmodule

module small(a, b, y, z);
  input a;
  wire a;
  input [1:0] b;
  wire [1:0] b;
  output y;
  wire y;
  output z;
  wire z;
  wire \n.1 ;
  (* src = "small.sv:3.1-3.20" *)
  cell_nand2 \u1.gate$x  (
    .A(a),
    .B(b[1]),
    .Y(\n.1 )
  );
  cell_inv u2 (
    .A(\n.1 ),
    .Y(y)
  );
  cell_buf u3 (.A(1'b1), .X(_0_));
  \$paramod\pair\WIDTH=2  \sub.pair  (
    .in({ b[0], _0_ }),
    .out(z)
  );
endmodule
