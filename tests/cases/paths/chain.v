module chain(in, u2_a, out);
  input in;
  input u2_a;
  output out;
  wire n1;
  wire n2;
  wire load_y;
  sky130_fd_sc_hd__inv_1 u1 (
    .A(in),
    .Y(n1)
  );
  sky130_fd_sc_hd__nand2_1 u2 (
    .A(u2_a),
    .B(n1),
    .Y(n2)
  );
  sky130_fd_sc_hd__inv_1 u3 (
    .A(n2),
    .Y(out)
  );
  sky130_fd_sc_hd__inv_1 load (
    .A(out),
    .Y(load_y)
  );
endmodule
