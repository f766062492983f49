// small routed netlist
module small (clk,
    en,
    d,
    q);
 input clk;
 input en;
 input [1:0] d;
 output [1:0] q;

 wire _0_;
 wire \bus[0]$x ;
 wire [1:0] mid;
 wire net5;

 (* keep *)
 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
 sky130_fd_sc_hd__fill_2 FILLER_0_1 ();
 sky130_fd_sc_hd__decap_3 PHY_2 ();
 sky130_fd_sc_hd__mux2_1 _3_ (.A0(mid[0]),
    .A1(d[0]),
    .S(en),
    .X(_0_));
 sky130_fd_sc_hd__dfxtp_1 \q[0]$_DFF_P_  (.D(_0_),
    .Q(\bus[0]$x ),
    .CLK(clk));
 sky130_fd_sc_hd__and2_1 _4_ (.A(d[1]),
    .B(1'b1),
    .X(mid[1]));
 sky130_fd_sc_hd__dfxtp_1 \q[1]$_DFF_P_  (.D(mid[1]),
    .Q(net5),
    .CLK(clk));
 sky130_fd_sc_hd__and2_1 _5_ (.A(1'b0),
    .B(d[0]),
    .X());
 /* the output bits come through assign statements */
 assign q[0] = \bus[0]$x ;
 assign mid[0] = \bus[0]$x ;
 assign q[1] = net5;
endmodule
