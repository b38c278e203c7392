// Written by helva paths --generate from seed 1 and the [paths] settings of the kit; do not edit
module no_inv_2 (in, out);
  input in;
  output out;
  wire n1, n2, n3, n4, n5, n6, n7, y_s1, y_s2, y_s3, y_s4, y_s5, y_s6, y_s7, y_s8, y_s9;
  sky130_fd_sc_hd__a21oi_2 p1 (.A1(1'b1), .A2(1'b0), .B1(in), .Y(n1));
  sky130_fd_sc_hd__nand3_1 p2 (.A(n1), .B(1'b1), .C(1'b1), .Y(n2));
  sky130_fd_sc_hd__mux2i_1 p3 (.A0(1'b0), .A1(n2), .S(1'b1), .Y(n3));
  sky130_fd_sc_hd__a21oi_2 p4 (.A1(1'b1), .A2(n3), .B1(1'b0), .Y(n4));
  sky130_fd_sc_hd__xnor2_1 p5 (.A(n4), .B(1'b0), .Y(n5));
  sky130_fd_sc_hd__nand3_1 p6 (.A(1'b1), .B(n5), .C(1'b1), .Y(n6));
  sky130_fd_sc_hd__a21oi_2 p7 (.A1(n6), .A2(1'b1), .B1(1'b0), .Y(n7));
  sky130_fd_sc_hd__nand3_1 p8 (.A(1'b1), .B(1'b1), .C(n7), .Y(out));
  sky130_fd_sc_hd__a21oi_2 s1 (.A1(1'b0), .A2(n1), .B1(1'b0), .Y(y_s1));
  sky130_fd_sc_hd__nor2_4 s2 (.A(1'b1), .B(n1), .Y(y_s2));
  sky130_fd_sc_hd__xnor2_1 s3 (.A(n2), .B(1'b0), .Y(y_s3));
  sky130_fd_sc_hd__nor2_4 s4 (.A(1'b1), .B(n4), .Y(y_s4));
  sky130_fd_sc_hd__nor2_4 s5 (.A(1'b0), .B(n5), .Y(y_s5));
  sky130_fd_sc_hd__mux2i_1 s6 (.A0(1'b1), .A1(1'b0), .S(n7), .Y(y_s6));
  sky130_fd_sc_hd__mux2i_1 s7 (.A0(n7), .A1(1'b0), .S(1'b0), .Y(y_s7));
  sky130_fd_sc_hd__xnor2_1 s8 (.A(1'b0), .B(out), .Y(y_s8));
  sky130_fd_sc_hd__nor2_4 s9 (.A(out), .B(1'b0), .Y(y_s9));
endmodule
