module mux_inputs(in, u1_a1, u1_s, u2_a0, u2_s, u3_a0, u3_a1, u4_a0, u4_a1, out);
  input in;
  input u1_a1;
  input u1_s;
  input u2_a0;
  input u2_s;
  input u3_a0;
  input u3_a1;
  input u4_a0;
  input u4_a1;
  output out;
  wire n1;
  wire n2;
  wire n3;
  wire n4;
  wire load_y;
  sky130_fd_sc_hd__mux2i_1 u1 (
    .A0(in),
    .A1(u1_a1),
    .S(u1_s),
    .Y(n1)
  );
  sky130_fd_sc_hd__mux2i_1 u2 (
    .A0(u2_a0),
    .A1(n1),
    .S(u2_s),
    .Y(n2)
  );
  sky130_fd_sc_hd__mux2i_1 u3 (
    .A0(u3_a0),
    .A1(u3_a1),
    .S(n2),
    .Y(n3)
  );
  sky130_fd_sc_hd__mux2i_1 u4 (
    .A0(u4_a0),
    .A1(u4_a1),
    .S(n3),
    .Y(n4)
  );
  sky130_fd_sc_hd__inv_1 u5 (
    .A(n4),
    .Y(out)
  );
  sky130_fd_sc_hd__inv_1 load (
    .A(out),
    .Y(load_y)
  );
endmodule
