/* written by hand in the layout of Yosys's write_verilog -noattr -noexpr */

module choice(a, b, c, y);
  input a;
  wire a;
  input b;
  wire b;
  input c;
  wire c;
  output y;
  wire y;
  wire n1;
  wire n2;
  sky130_fd_sc_hd__xnor2_1 u1 (
    .A(a),
    .B(b),
    .Y(n1)
  );
  sky130_fd_sc_hd__xnor2_1 u2 (
    .A(n1),
    .B(a),
    .Y(n2)
  );
  sky130_fd_sc_hd__nand2_1 u3 (
    .A(n2),
    .B(c),
    .Y(y)
  );
endmodule
