module xnor_b(in, u1_a, u2_a, out);
  input in;
  input u1_a;
  input u2_a;
  output out;
  wire n1;
  wire n2;
  wire load_y;
  sky130_fd_sc_hd__xnor2_1 u1 (
    .A(u1_a),
    .B(in),
    .Y(n1)
  );
  sky130_fd_sc_hd__xnor2_1 u2 (
    .A(u2_a),
    .B(n1),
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
