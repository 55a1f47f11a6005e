module xnor_a(in, u1_b, u2_b, out);
  input in;
  input u1_b;
  input u2_b;
  output out;
  wire n1;
  wire n2;
  wire load_y;
  sky130_fd_sc_hd__xnor2_1 u1 (
    .A(in),
    .B(u1_b),
    .Y(n1)
  );
  sky130_fd_sc_hd__xnor2_1 u2 (
    .A(n1),
    .B(u2_b),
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
