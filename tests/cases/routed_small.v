module small (CLK,
    D,
    Q);
 input CLK;
 input D;
 output Q;

 wire \stage[1] ;
 wire clknet_0_clk;
 wire \stage[0] ;
 wire open;

 sg13g2_buf_2 clkbuf_0_clk (.A(CLK),
    .X(clknet_0_clk));
 sg13g2_dfrbpq_1 \stage[0]$_DFF_PP0_  (.RESET_B(open),
    .D(D),
    .Q(\stage[0] ),
    .CLK(clknet_0_clk));
 sg13g2_dfrbpq_1 \stage[1]$_DFF_PP0_  (.RESET_B(open),
    .D(\stage[0] ),
    .Q(\stage[1] ),
    .CLK(clknet_0_clk));
 sg13g2_buf_2 output1 (.A(\stage[1] ),
    .X(Q));
endmodule
