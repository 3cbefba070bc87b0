module gaivo_seq (boost,
    clk,
    range,
    rst_n,
    settle,
    count);
 output boost;
 input clk;
 input range;
 input rst_n;
 output settle;
 input [3:0] count;

 wire _000_;
 wire _001_;
 wire _002_;
 wire net;
 wire \step[0] ;
 wire clknet_0_clk;

 sky130_fd_sc_hd__clkbuf_8 clkbuf_0_clk (.A(clk),
    .X(clknet_0_clk));
 sky130_fd_sc_hd__nand2_1 _010_ (.A(count[2]),
    .B(range),
    .Y(_000_));
 sky130_fd_sc_hd__ha_1 _011_ (.A(count[0]),
    .B(\step[0] ),
    .COUT(_001_),
    .SUM(_002_));
 sky130_fd_sc_hd__dfrtp_1 \step[0]$_DFFE_PN0P_  (.D(_000_),
    .Q(\step[0] ),
    .RESET_B(rst_n),
    .CLK(clknet_0_clk));
 sky130_fd_sc_hd__conb_1 \step[0]$_DFFE_PN0P__1  (.HI(net));
 sky130_fd_sc_hd__and3_2 _012_ (.A(net),
    .B(count[1]),
    .C(count[3]),
    .X(boost));
 sky130_fd_sc_hd__inv_1 _013_ (.A(_001_),
    .Y(settle));
endmodule
