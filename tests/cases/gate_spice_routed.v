// written by hand in the form of the flow's final netlist (OpenROAD write_verilog)
module tiny (CLK,
    RST_N,
    D,
    Q,
    HOLD);
 input CLK;
 input RST_N;
 input [1:0] D;
 output [1:0] Q;
 output HOLD;

 wire net1;
 wire net2;
 wire net3;
 wire _0_;
 wire \state[1] ;
 wire clknet_0_CLK;
 wire clknet_1_0__leaf_CLK;
 wire net4;

 sg13g2_fill_1 FILLER_0_0 ();
 sg13g2_fill_2 FILLER_1_7 ();
 sg13g2_decap_4 FILLER_2_3 ();
 sg13g2_buf_2 clkbuf_0_CLK (.A(CLK),
    .X(clknet_0_CLK));
 sg13g2_buf_2 clkbuf_1_0__f_CLK (.A(clknet_0_CLK),
    .X(clknet_1_0__leaf_CLK));
 sg13g2_buf_1 input1 (.A(D[0]),
    .X(net1));
 sg13g2_dlygate4sd3_1 hold2 (.A(net1),
    .X(net2));
 sg13g2_inv_1 _1_ (.A(net2),
    .Y(_0_));
 sg13g2_dfrbp_1 \Q[0]$_DFF_PN0_  (.RESET_B(RST_N),
    .D(_0_),
    .Q(Q[0]),
    .CLK(clknet_1_0__leaf_CLK));
 sg13g2_dfrbpq_1 \state[1]$_DFF_PN0_  (.RESET_B(RST_N),
    .D(net3),
    .Q(\state[1] ),
    .CLK(clknet_1_0__leaf_CLK));
 sg13g2_nand2_1 _2_ (.Y(net3),
    .A(D[1]),
    .B(net4));
 sg13g2_tiehi \state[1]$_DFF_PN0__3  (.L_HI(net4));
 sg13g2_buf_1 output4 (.A(\state[1] ),
    .X(Q[1]));
 sg13g2_tielo _3_ (.L_LO(HOLD));
 sg13g2_antennanp ANTENNA_1 (.A(D[1]));
endmodule
