module aargate_ctrl (clk);
 input clk;

 wire \registers.step[0] ;
 wire net12;
 wire net13;
 wire _0401_;
 wire _0402_;
 wire _0403_;

 sky130_fd_sc_hd__dfrtp_2 \sequencer.step[0]$_DFFE_PN0P_  (.CLK(clknet_leaf_3_clk),
    .D(_0101_),
    .RESET_B(net900),
    .Q(\registers.step[0] ));
 sky130_fd_sc_hd__dfrtp_1 \sequencer.step[1]$_DFFE_PN0P_  (.CLK(clknet_leaf_3_clk),
    .D(_0102_),
    .RESET_B(net900),
    .Q(net12));
 sky130_fd_sc_hd__dfrtp_1 \sequencer.step[2]$_DFFE_PN0P_  (.CLK(clknet_leaf_4_clk),
    .D(_0103_),
    .RESET_B(net900),
    .Q(net13));
 sky130_fd_sc_hd__dfrtp_1 \engine.state[0]$_DFF_PN0_  (.CLK(clknet_leaf_9_clk),
    .D(_0201_),
    .RESET_B(net901),
    .Q(_0401_));
 sky130_fd_sc_hd__dfrtp_4 \engine.state[1]$_DFF_PN0_  (.CLK(clknet_leaf_9_clk),
    .D(_0202_),
    .RESET_B(net901),
    .Q(_0402_));
 sky130_fd_sc_hd__dfrtp_1 \engine.state[2]$_DFF_PN0_  (.CLK(clknet_leaf_9_clk),
    .D(_0203_),
    .RESET_B(net901),
    .Q(_0403_));
endmodule
