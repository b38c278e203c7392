// Written by helva paths --generate from seed 2 and the [paths] settings of the kit; do not edit
module no_nand3_1 (in, out);
  input in;
  output out;
  wire n1, n2, n3, n4, n5, n6, n7, y_s1, y_s2, y_s3, y_s4, y_s5, y_s6, y_s7, y_s8;
  sky130_fd_sc_hd__mux2i_1 p1 (.A0(1'b1), .A1(1'b0), .S(in), .Y(n1));
  sky130_fd_sc_hd__xnor2_1 p2 (.A(1'b1), .B(n1), .Y(n2));
  sky130_fd_sc_hd__nor2_4 p3 (.A(n2), .B(1'b0), .Y(n3));
  sky130_fd_sc_hd__nor2_4 p4 (.A(1'b0), .B(n3), .Y(n4));
  sky130_fd_sc_hd__xnor2_1 p5 (.A(1'b0), .B(n4), .Y(n5));
  sky130_fd_sc_hd__mux2i_1 p6 (.A0(1'b0), .A1(1'b1), .S(n5), .Y(n6));
  sky130_fd_sc_hd__xnor2_1 p7 (.A(n6), .B(1'b1), .Y(n7));
  sky130_fd_sc_hd__mux2i_1 p8 (.A0(n7), .A1(1'b1), .S(1'b0), .Y(out));
  sky130_fd_sc_hd__inv_2 s1 (.A(n2), .Y(y_s1));
  sky130_fd_sc_hd__inv_2 s2 (.A(n3), .Y(y_s2));
  sky130_fd_sc_hd__xnor2_1 s3 (.A(n3), .B(1'b0), .Y(y_s3));
  sky130_fd_sc_hd__xnor2_1 s4 (.A(1'b1), .B(n4), .Y(y_s4));
  sky130_fd_sc_hd__xnor2_1 s5 (.A(n5), .B(1'b0), .Y(y_s5));
  sky130_fd_sc_hd__mux2i_1 s6 (.A0(n5), .A1(1'b0), .S(1'b1), .Y(y_s6));
  sky130_fd_sc_hd__a21oi_2 s7 (.A1(n6), .A2(1'b1), .B1(1'b1), .Y(y_s7));
  sky130_fd_sc_hd__mux2i_1 s8 (.A0(out), .A1(1'b0), .S(1'b0), .Y(y_s8));
endmodule
