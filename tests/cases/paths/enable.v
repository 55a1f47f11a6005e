module enable(in, u1_a, out);
  input in;
  input u1_a;
  output out;
  wire n1;
  wire load_y;
  sky130_fd_sc_hd__ebufn_2 u1 (
    .A(u1_a),
    .TE_B(in),
    .Z(n1)
  );
  sky130_fd_sc_hd__inv_1 u2 (
    .A(n1),
    .Y(out)
  );
  sky130_fd_sc_hd__inv_1 load (
    .A(out),
    .Y(load_y)
  );
endmodule
