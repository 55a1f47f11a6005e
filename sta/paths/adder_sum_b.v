module adder_sum_b(in, u1_b, u1_cin, u2_a, u2_cin, u3_a, u3_b, out);
  input in;
  input u1_b;
  input u1_cin;
  input u2_a;
  input u2_cin;
  input u3_a;
  input u3_b;
  output out;
  wire n1;
  wire n2;
  wire n3;
  wire u1_cout;
  wire u2_cout;
  wire u3_cout;
  wire load_y;
  sky130_fd_sc_hd__fa_2 u1 (
    .A(in),
    .B(u1_b),
    .CIN(u1_cin),
    .COUT(u1_cout),
    .SUM(n1)
  );
  sky130_fd_sc_hd__fa_2 u2 (
    .A(u2_a),
    .B(n1),
    .CIN(u2_cin),
    .COUT(u2_cout),
    .SUM(n2)
  );
  sky130_fd_sc_hd__fa_2 u3 (
    .A(u3_a),
    .B(u3_b),
    .CIN(n2),
    .COUT(u3_cout),
    .SUM(n3)
  );
  sky130_fd_sc_hd__inv_1 u4 (
    .A(n3),
    .Y(out)
  );
  sky130_fd_sc_hd__inv_1 load (
    .A(out),
    .Y(load_y)
  );
endmodule
