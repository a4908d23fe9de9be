module ref_prescaler (
  input  logic rst_n,
  input  logic ref_clk,
  input  logic request,
  input  logic long_window,
  output logic tick,
  output logic mark,
  output logic epoch
);

  logic reset_first, reset_n;
  logic request_meta, request_sync;
  logic [1:0] phase;
  logic active, long_held;
  logic [6:0] remaining;
  logic [3:0] quiet;

  // every flop here runs on the falling edge, about 3.3 ns from any clk75 edge in lock

  // reset release
  always_ff @(negedge ref_clk or negedge rst_n)
    if (!rst_n) begin
      reset_first <= 1'b0;
      reset_n <= 1'b0;
    end else begin
      reset_first <= 1'b1;
      reset_n <= reset_first;
    end

  // window request from clk75
  always_ff @(negedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      request_meta <= 1'b0;
      request_sync <= 1'b0;
    end else begin
      request_meta <= request;
      request_sync <= request_meta;
    end

  // activity, one toggle every four periods
  always_ff @(negedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      phase <= 2'd3;
      tick <= 1'b0;
    end else begin
      phase <= phase + 2'd1;
      if (phase == 2'd3)
        tick <= ~tick;
    end

  // window boundaries, 100 or 128 periods apart from the request on
  // a request waits until 15 periods have passed since the last boundary, because two boundaries
  // closer than the snapshot handshake would merge into none on the clk75 side
  always_ff @(negedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      epoch <= 1'b0;
      mark <= 1'b0;
      active <= 1'b0;
      long_held <= 1'b0;
      remaining <= 7'd0;
      quiet <= 4'd15;
    end else if (request_sync != epoch && quiet == 4'd15) begin
      epoch <= request_sync;
      mark <= ~mark;
      active <= 1'b1;
      long_held <= long_window;
      remaining <= long_window ? 7'd127 : 7'd99;
      quiet <= 4'd0;
    end else begin
      if (quiet != 4'd15)
        quiet <= quiet + 4'd1;
      if (active) begin
        if (remaining == 7'd0) begin
          mark <= ~mark;
          remaining <= long_held ? 7'd127 : 7'd99;
          quiet <= 4'd0;
        end else begin
          remaining <= remaining - 7'd1;
        end
      end
    end

endmodule
