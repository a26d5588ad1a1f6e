/* seqgates_small.v with every instance's pins in another order */
module toggle (clk,
    rst_n,
    q,
    qb);
 input clk;
 input rst_n;
 output q;
 output qb;

 wire _0_;
 wire \state[0] ;
 wire net1;

 sg13g2_inv_1 _1_ (.A(\state[0] ),
    .Y(_0_));
 sg13g2_dfrbpq_1 \state[0]$_DFF_PN0_  (.CLK(clk),
    .Q(\state[0] ),
    .D(_0_),
    .RESET_B(rst_n));
 sg13g2_nand2_1 _2_ (.B(net1),
    .A(\state[0] ),
    .Y(q));
 sg13g2_a21oi_1 _3_ (.B1(rst_n),
    .A2(net1),
    .A1(q),
    .Y(qb));
 sg13g2_tiehi _4_ (.L_HI(net1));
 // physical only
 sg13g2_fill_1 FILLER_0_1 ();
endmodule
