module buffer_enable(in, u1_a, out);
  input in;
  input u1_a;
  output out;
  wire n1;
  wire n2;
  wire load_y;
  sky130_fd_sc_hd__ebufn_2 u1 (
    .A(u1_a),
    .TE_B(in),
    .Z(n1)
  );
  sky130_fd_sc_hd__inv_1 u2 (
    .A(n1),
    .Y(n2)
  );
  sky130_fd_sc_hd__buf_1 u3 (
    .A(n2),
    .X(out)
  );
  sky130_fd_sc_hd__inv_1 load (
    .A(out),
    .Y(load_y)
  );
endmodule
