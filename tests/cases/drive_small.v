module small_ctrl (clk,
    pre,
    track,
    up_p);
 input clk;
 output pre;
 output track;
 output [1:0] up_p;

 wire net1;
 wire net2;
 wire q;

 sg13g2_dfrbpq_1 \state$_DFF_PN0_  (.RESET_B(net2),
    .D(net1),
    .Q(q),
    .CLK(clk));
 sg13g2_inv_1 _1_ (.A(q),
    .Y(net1));
 sg13g2_tiehi _2_ (.L_HI(net2));
 sg13g2_buf_8 place3 (.A(q),
    .X(pre));
 sg13g2_buf_1 output4 (.A(net1),
    .X(track));
 sg13g2_buf_1 output5 (.A(q),
    .X(up_p[0]));
 sg13g2_buf_2 output6 (.A(net1),
    .X(up_p[1]));
 sg13g2_fill_1 FILLER_0_0 ();
endmodule
