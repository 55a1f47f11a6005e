module adder_carry(in, u1_b, u1_cin, u2_a, u2_cin, u3_a, u3_b, out);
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
  wire u1_sum;
  wire u2_sum;
  wire u3_sum;
  wire load_y;
  sky130_fd_sc_hd__fa_2 u1 (
    .A(in),
    .B(u1_b),
    .CIN(u1_cin),
    .COUT(n1),
    .SUM(u1_sum)
  );
  sky130_fd_sc_hd__fa_2 u2 (
    .A(u2_a),
    .B(n1),
    .CIN(u2_cin),
    .COUT(n2),
    .SUM(u2_sum)
  );
  sky130_fd_sc_hd__fa_2 u3 (
    .A(u3_a),
    .B(u3_b),
    .CIN(n2),
    .COUT(n3),
    .SUM(u3_sum)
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
