module iselp_cal (clk,
    code);
 input clk;
 output [5:0] code;

 wire gclk;

 sky130_fd_sc_hd__dfrtp_1 \cnt[0]$_DFF_PN0_  (.D(_000_),
    .Q(\cnt[0] ),
    .RESET_B(net1),
    .CLK(clknet_2_2__leaf_gclk));
 sky130_fd_sc_hd__clkbuf_16 clkbuf_0_gclk (.A(gclk),
    .X(clknet_0_gclk));
 sky130_fd_sc_hd__dlclkp_1 u_cg (.GATE(cg_en),
    .GCLK(gclk),
    .CLK(clk));
endmodule
