module raplock_ctrl (cal_ok,
    cnt,
    en,
    inj_en,
    oe,
    oeq,
    pd,
    pre,
    ready,
    ref_clk,
    trim);
 output cal_ok;
 input cnt;
 input en;
 output inj_en;
 output oe;
 input oeq;
 output pd;
 output pre;
 output ready;
 input ref_clk;
 output [5:0] trim;

 wire net1;
 wire net2;
 wire off_q;
 wire inj_q;
 wire oe_q;
 wire oe_n;
 wire oe_b;
 wire net_pd;
 wire net_inj;
 wire \trim_q[0] ;
 wire \trim_q[5] ;
 wire clknet_0_ref_clk;

 sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_1 ();
 sky130_fd_sc_hd__clkbuf_4 clkbuf_0_ref_clk (.A(ref_clk),
    .X(clknet_0_ref_clk));
 sky130_fd_sc_hd__buf_1 input1 (.A(oeq),
    .X(net1));
 sky130_fd_sc_hd__buf_1 input2 (.A(en),
    .X(net2));
 sky130_fd_sc_hd__dfstp_1 \state_off$_DFF_PN1_  (.CLK(clknet_0_ref_clk),
    .D(1'b0),
    .SET_B(net2),
    .Q(off_q));
 sky130_fd_sc_hd__and3b_1 _10_ (.A_N(net1),
    .B(off_q),
    .C(inj_q),
    .X(net_pd));
 sky130_fd_sc_hd__buf_2 output3 (.A(net_pd),
    .X(pd));
 sky130_fd_sc_hd__dfrtp_1 _11_ (.CLK(clknet_0_ref_clk),
    .D(off_q),
    .RESET_B(net2),
    .Q(pre));
 sky130_fd_sc_hd__dfrtp_1 _12_ (.CLK(clknet_0_ref_clk),
    .D(off_q),
    .RESET_B(net2),
    .Q(inj_q));
 sky130_fd_sc_hd__or2_1 _13_ (.A(inj_q),
    .B(oe_q),
    .X(net_inj));
 sky130_fd_sc_hd__clkbuf_1 output4 (.A(net_inj),
    .X(inj_en));
 sky130_fd_sc_hd__dfrtp_1 _14_ (.CLK(clknet_0_ref_clk),
    .D(inj_q),
    .RESET_B(net2),
    .Q(oe_q));
 sky130_fd_sc_hd__inv_2 _15_ (.A(oe_q),
    .Y(oe_n));
 sky130_fd_sc_hd__inv_2 _16_ (.A(oe_n),
    .Y(oe_b));
 sky130_fd_sc_hd__conb_1 _30_ (.LO(oe));
 sky130_fd_sc_hd__dfrtp_1 _20_ (.CLK(clknet_0_ref_clk),
    .D(oe_q),
    .RESET_B(net2),
    .Q(\trim_q[0] ));
 sky130_fd_sc_hd__buf_1 output6 (.A(\trim_q[0] ),
    .X(trim[0]));
 sky130_fd_sc_hd__dfrtp_1 _21_ (.CLK(clknet_0_ref_clk),
    .D(\trim_q[0] ),
    .RESET_B(net2),
    .Q(trim[1]));
 sky130_fd_sc_hd__dfrtp_1 _22_ (.CLK(clknet_0_ref_clk),
    .D(trim[1]),
    .RESET_B(net2),
    .Q(trim_q2));
 sky130_fd_sc_hd__mux2_1 _31_ (.A0(trim_q2),
    .A1(trim[1]),
    .S(inj_q),
    .X(trim[2]));
 sky130_fd_sc_hd__dfrtp_1 _23_ (.CLK(clknet_0_ref_clk),
    .D(trim[2]),
    .RESET_B(net2),
    .Q(trim[3]));
 sky130_fd_sc_hd__dfstp_2 _24_ (.CLK(clknet_0_ref_clk),
    .D(trim[3]),
    .SET_B(net2),
    .Q(trim[4]));
 sky130_fd_sc_hd__dfrtp_4 _25_ (.CLK(clknet_0_ref_clk),
    .D(trim[4]),
    .RESET_B(net2),
    .Q(\trim_q[5] ));
 sky130_fd_sc_hd__dfrtp_1 _26_ (.CLK(cnt),
    .D(trim[4]),
    .RESET_B(net2),
    .Q(ready));
 sky130_fd_sc_hd__dfrtp_1 _27_ (.CLK(clknet_0_ref_clk),
    .D(ready),
    .RESET_B(net2),
    .Q(cal_ok));
 assign trim[5] = \trim_q[5] ;
endmodule
