module tot_counter (clk);
 sky130_fd_sc_hd__clkinv_1 clkload0 (.A(clknet_2_0__leaf_clk));
 sky130_fd_sc_hd__clkinv_2 clkload1 (.A(clknet_2_1__leaf_clk));
 sky130_fd_sc_hd__clkinv_1 clkload2 (.A(clknet_2_2__leaf_clk));
 sky130_fd_sc_hd__dfrtp_1 \count[5]$_DFFE_PN0P_  (.D(_018_),
    .Q(net15),
    .RESET_B(net44),
    .CLK(clknet_2_0__leaf_clk));
 sky130_fd_sc_hd__conb_1 \reset_sync[0]$_DFF_PN0__1  (.HI(net));
 sky130_fd_sc_hd__dfrtp_2 \reset_sync[1]$_DFF_PN0_  (.D(\reset_sync[0] ),
    .Q(\reset_sync[1] ),
    .RESET_B(net1),
    .CLK(clknet_2_3__leaf_clk));
endmodule
