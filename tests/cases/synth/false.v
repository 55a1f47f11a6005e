/* written by hand in the layout of Yosys's write_verilog -noattr -noexpr */

module false_path(a, b, y, z);
  input a;
  wire a;
  input b;
  wire b;
  output y;
  wire y;
  output z;
  wire z;
  wire n1;
  sky130_fd_sc_hd__inv_1 u1 (
    .A(a),
    .Y(n1)
  );
  sky130_fd_sc_hd__nand2_1 u2 (
    .A(a),
    .B(n1),
    .Y(y)
  );
  sky130_fd_sc_hd__inv_1 u3 (
    .A(b),
    .Y(z)
  );
endmodule
