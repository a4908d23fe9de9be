module clock_gate (
  input  logic clk,
  input  logic enable,
  output logic gated
);

`ifdef SYNTHESIS
  sky130_fd_sc_hd__dlclkp_1 gate (.CLK(clk), .GATE(enable), .GCLK(gated));
`else
  // the kit's latch-based gate: the enable passes while the clock is low, so only whole pulses leave
  logic open;

  always_latch
    if (!clk)
      open <= enable;

  assign gated = clk && open;
`endif

endmodule
