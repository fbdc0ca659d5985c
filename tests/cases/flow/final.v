module badro_ctl (clk,
    clk_ok,
    rst);
 input clk;
 output clk_ok;
 input rst;

 wire _00_;
 wire \cnt[0] ;

 sg13g2_nand2_1 _08_ (.Y(_04_),
    .A(\cnt[1] ),
    .B(\cnt[2] ));
 sg13g2_dfrbpq_1 clk_ok$_DFF_PP0_ (.RESET_B(_00_),
    .D(full),
    .Q(net2),
    .CLK(clknet_1_1__leaf_clk));
 sg13g2_dfrbpq_1 \cnt[0]$_DFFE_PP0N_  (.RESET_B(_00_),
    .D(_02_),
    .Q(\cnt[0] ),
    .CLK(clknet_1_0__leaf_clk));
 sg13g2_dfrbpq_1 \cnt[1]$_DFFE_PP0N_  (.RESET_B(_00_),
    .D(_03_),
    .Q(\cnt[1] ),
    .CLK(clknet_1_0__leaf_clk));
 sg13g2_dfrbpq_1 \cnt[2]$_DFFE_PP0N_  (.RESET_B(_00_),
    .D(_01_),
    .Q(\cnt[2] ),
    .CLK(clknet_1_1__leaf_clk));
 sg13g2_buf_1 input1 (.A(rst),
    .X(net1));
endmodule
