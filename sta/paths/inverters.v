module inverters(in, out);
  input in;
  output out;
  wire n1;
  wire n2;
  wire n3;
  wire n4;
  wire n5;
  wire n6;
  wire n7;
  wire n8;
  wire n9;
  wire n10;
  wire load_y;
  sky130_fd_sc_hd__inv_1 u1 (
    .A(in),
    .Y(n1)
  );
  sky130_fd_sc_hd__inv_1 u2 (
    .A(n1),
    .Y(n2)
  );
  sky130_fd_sc_hd__inv_1 u3 (
    .A(n2),
    .Y(n3)
  );
  sky130_fd_sc_hd__inv_1 u4 (
    .A(n3),
    .Y(n4)
  );
  sky130_fd_sc_hd__inv_1 u5 (
    .A(n4),
    .Y(n5)
  );
  sky130_fd_sc_hd__inv_1 u6 (
    .A(n5),
    .Y(n6)
  );
  sky130_fd_sc_hd__inv_1 u7 (
    .A(n6),
    .Y(n7)
  );
  sky130_fd_sc_hd__inv_1 u8 (
    .A(n7),
    .Y(n8)
  );
  sky130_fd_sc_hd__inv_1 u9 (
    .A(n8),
    .Y(n9)
  );
  sky130_fd_sc_hd__inv_1 u10 (
    .A(n9),
    .Y(n10)
  );
  sky130_fd_sc_hd__inv_1 u11 (
    .A(n10),
    .Y(out)
  );
  sky130_fd_sc_hd__inv_1 load (
    .A(out),
    .Y(load_y)
  );
endmodule
