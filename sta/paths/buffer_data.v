module buffer_data(in, u2_te_b, out);
  input in;
  input u2_te_b;
  output out;
  wire n1;
  wire n2;
  wire load_y;
  sky130_fd_sc_hd__inv_1 u1 (
    .A(in),
    .Y(n1)
  );
  sky130_fd_sc_hd__ebufn_2 u2 (
    .A(n1),
    .TE_B(u2_te_b),
    .Z(n2)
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
