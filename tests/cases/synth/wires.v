module wires (CLK,
    D,
    Q);
 input CLK;
 input [0:0] D;
 output Q;

 wire clknet_0_CLK;
 wire \data[0] ;

 sg13g2_buf_2 clkbuf_0_CLK (.A(CLK),
    .X(clknet_0_CLK));
 sg13g2_buf_1 clkload0 (.A(clknet_0_CLK));
 sg13g2_buf_1 input1 (.A(D[0]),
    .X(\data[0] ));
 sg13g2_dfrbpq_1 \Q$_DFF_PN0_  (.RESET_B(1'b1),
    .D(\data[0] ),
    .Q(Q),
    .CLK(clknet_0_CLK));
 sg13g2_fill_1 FILLER_0_0 ();
endmodule
