/* an instance of a cell that the kit does not have */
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

 sg13g2_inv_1 _1_ (.Y(_0_),
    .A(\state[0] ));
 sg13g2_dfrbpq_1 \state[0]$_DFF_PN0_  (.RESET_B(rst_n),
    .D(_0_),
    .Q(\state[0] ),
    .CLK(clk));
 sg13g2_nand5_1 _2_ (.Y(q),
    .A(\state[0] ),
    .B(net1));
 sg13g2_a21oi_1 _3_ (.Y(qb),
    .A1(q),
    .A2(net1),
    .B1(rst_n));
 sg13g2_tiehi _4_ (.L_HI(net1));
 // physical only
 sg13g2_fill_1 FILLER_0_1 ();
endmodule
