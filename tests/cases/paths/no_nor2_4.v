// Written by helva paths --generate from seed 3 and the [paths] settings of the kit; do not edit
module no_nor2_4 (in, out);
  input in;
  output out;
  wire n1, n2, n3, n4, n5, n6, n7, n8, n9, n10, y_s1, y_s2, y_s3, y_s4, y_s5, y_s6, y_s7, y_s8, y_s9, y_s10, y_s11, y_s12;
  sky130_fd_sc_hd__inv_2 p1 (.A(in), .Y(n1));
  sky130_fd_sc_hd__mux2i_1 p2 (.A0(1'b0), .A1(1'b1), .S(n1), .Y(n2));
  sky130_fd_sc_hd__nand3_1 p3 (.A(1'b1), .B(n2), .C(1'b1), .Y(n3));
  sky130_fd_sc_hd__a21oi_2 p4 (.A1(1'b1), .A2(1'b0), .B1(n3), .Y(n4));
  sky130_fd_sc_hd__mux2i_1 p5 (.A0(1'b1), .A1(1'b0), .S(n4), .Y(n5));
  sky130_fd_sc_hd__xnor2_1 p6 (.A(n5), .B(1'b1), .Y(n6));
  sky130_fd_sc_hd__mux2i_1 p7 (.A0(1'b1), .A1(1'b0), .S(n6), .Y(n7));
  sky130_fd_sc_hd__nand3_1 p8 (.A(1'b1), .B(n7), .C(1'b1), .Y(n8));
  sky130_fd_sc_hd__xnor2_1 p9 (.A(n8), .B(1'b1), .Y(n9));
  sky130_fd_sc_hd__inv_2 p10 (.A(n9), .Y(n10));
  sky130_fd_sc_hd__a21oi_2 p11 (.A1(1'b1), .A2(1'b0), .B1(n10), .Y(out));
  sky130_fd_sc_hd__a21oi_2 s1 (.A1(n2), .A2(1'b0), .B1(1'b1), .Y(y_s1));
  sky130_fd_sc_hd__mux2i_1 s2 (.A0(1'b0), .A1(n2), .S(1'b0), .Y(y_s2));
  sky130_fd_sc_hd__nand3_1 s3 (.A(1'b0), .B(n2), .C(1'b1), .Y(y_s3));
  sky130_fd_sc_hd__mux2i_1 s4 (.A0(1'b1), .A1(1'b1), .S(n4), .Y(y_s4));
  sky130_fd_sc_hd__mux2i_1 s5 (.A0(1'b0), .A1(n5), .S(1'b1), .Y(y_s5));
  sky130_fd_sc_hd__a21oi_2 s6 (.A1(n9), .A2(1'b0), .B1(1'b0), .Y(y_s6));
  sky130_fd_sc_hd__xnor2_1 s7 (.A(1'b1), .B(n9), .Y(y_s7));
  sky130_fd_sc_hd__mux2i_1 s8 (.A0(1'b0), .A1(1'b1), .S(n9), .Y(y_s8));
  sky130_fd_sc_hd__nand3_1 s9 (.A(1'b1), .B(n10), .C(1'b0), .Y(y_s9));
  sky130_fd_sc_hd__inv_2 s10 (.A(out), .Y(y_s10));
  sky130_fd_sc_hd__mux2i_1 s11 (.A0(1'b1), .A1(1'b1), .S(out), .Y(y_s11));
  sky130_fd_sc_hd__mux2i_1 s12 (.A0(1'b0), .A1(1'b0), .S(out), .Y(y_s12));
endmodule
