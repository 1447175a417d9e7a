module toggle (Q,
    CLK,
    PD);
 output Q;
 input CLK;
 input PD;

 wire net1;
 wire net2;
 wire clknet_0_CLK;
 wire \state[0] ;

 sg13g2_buf_2 clkbuf_0_CLK (.A(CLK),
    .X(clknet_0_CLK));
 sg13g2_inv_1 input1 (.Y(net1),
    .A(PD));
 sg13g2_antennanp ANTENNA_1 (.A(net1));
 sg13g2_dfrbpq_1 \state[0]$_DFF_PP0_  (.RESET_B(net1),
    .D(net2),
    .Q(\state[0] ),
    .CLK(clknet_0_CLK));
 sg13g2_tiehi \state[0]$_DFF_PP0__1  (.L_HI(net2));
 sg13g2_inv_1 output2 (.A(\state[0] ),
    .Y(Q));
 sg13g2_decap_4 FILLER_0_0 ();
 sg13g2_fill_1 FILLER_0_4 ();
 sg13g2_fill_1 FILLER_1_0 ();
endmodule
