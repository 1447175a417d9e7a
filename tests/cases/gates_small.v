/* Small gate-level netlist for the gates writer */

module toggle(CLK, PD, Q, QB);
  input CLK;
  wire CLK;
  input PD;
  wire PD;
  output Q;
  wire Q;
  output QB;
  wire QB;
  wire _0_;
  wire [1:0] state;
  wire \reset.n ;
  assign state[0] = Q;
  sg13g2_inv_1 _1_ (
    .A(PD),
    .Y(\reset.n )
  );
  sg13g2_inv_1 _2_ (
    .A(state[0]),
    .Y(_0_)
  );
  sg13g2_dfrbpq_1 _3_ (
    .CLK(CLK),
    .D(_0_),
    .Q(Q),
    .RESET_B(\reset.n )
  );
  sg13g2_nand2_1 _4_ (
    .A(state[0]),
    .B(\reset.n ),
    .Y(QB)
  );
endmodule
