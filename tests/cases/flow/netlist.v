module davquad_logic (clk75,
    locked,
    band);
 input clk75;
 output locked;
 output [3:0] band;

 wire _01_;
 wire _02_;

 sky130_fd_sc_hd__dfrtp_1 \capture.cycles[2]$_DFF_PN0_  (.D(_01_),
    .Q(\capture.cycles[2] ),
    .RESET_B(net3),
    .CLK(clknet_0_clk75));
 sky130_fd_sc_hd__dfstp_2 \capture.started$_DFF_PN1_  (.D(_02_),
    .Q(\capture.started ),
    .SET_B(net3),
    .CLK(clknet_0_clk75));
 sky130_fd_sc_hd__dlclkp_1 \band_searcher.search_gate.gate  (.CLK(clknet_0_clk75),
    .GATE(_02_),
    .GCLK(\band_searcher.gated_clk75 ));
 sky130_fd_sc_hd__nand2_1 _123_ (.A(_01_),
    .B(_02_),
    .Y(locked));
 sky130_fd_sc_hd__clkbuf_16 clkbuf_0_clk75 (.A(clk75),
    .X(clknet_0_clk75));
endmodule
