/* written by hand in the layout of Yosys's write_verilog -noattr -noexpr */

module tiny(a, b, c, d, e, y, z);
  input a;
  wire a;
  input b;
  wire b;
  input c;
  wire c;
  input d;
  wire d;
  input e;
  wire e;
  output y;
  wire y;
  output z;
  wire z;
  wire n1;
  wire n2;
  wire [1:0] pair;
  sky130_fd_sc_hd__nand2_1 u1 (
    .A(a),
    .B(b),
    .Y(n1)
  );
  sky130_fd_sc_hd__xnor2_1 u2 (
    .A(n1),
    .B(c),
    .Y(n2)
  );
  sky130_fd_sc_hd__nand2_1 u3 (
    .A(n2),
    .B(d),
    .Y(pair[0])
  );
  sky130_fd_sc_hd__nand2_1 u4 (
    .A(e),
    .B(a),
    .Y(pair[1])
  );
  assign { z, y } = pair;
endmodule
