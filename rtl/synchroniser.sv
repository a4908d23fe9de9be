module synchroniser #(
  parameter bit RESET_VALUE = 1'b0
) (
  input  logic clk,
  input  logic rst_n,
  input  logic d,
  output logic q
);

  logic first;

`ifdef DAVQUAD_METASTABILITY
  // simulation only: an input that moves within 20 ps of the sampling edge (1 ps time unit)
  // resolves to either level, so that aligned clocks exercise both outcomes
  realtime moved = -1.0e9;
  realtime sampled = -1.0e9;

  always @(d) begin
    moved = $realtime;
    if (rst_n && $realtime - sampled <= 20.0 && $urandom % 2)
      first <= d;
  end

  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      first <= RESET_VALUE;
      q <= RESET_VALUE;
    end else begin
      sampled = $realtime;
      q <= first;
      first <= ($realtime - moved <= 20.0 && $urandom % 2) ? !d : d;
    end
`else
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      first <= RESET_VALUE;
      q <= RESET_VALUE;
    end else begin
      first <= d;
      q <= first;
    end
`endif

endmodule
