module ref_prescaler (
  input  logic rst_n,
  input  logic ref_clk,
  input  logic request,
  input  logic long_window,
  output logic tick,
  output logic mark,
  output logic epoch,
  output logic wake
);

  logic reset_first, reset_n;
  logic request_meta, request_sync;
  logic [1:0] phase;
  logic active, long_held, arming;
  logic [6:0] remaining;
  logic [3:0] quiet;
  logic [1:0] lead;

  localparam logic [1:0] LEAD_PERIODS = 2'd2;
  localparam logic [3:0] TAIL_PERIODS = 4'd2;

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
  // the first boundary of a request follows it by three periods, so that wake announces it like any other
  always_ff @(negedge ref_clk or negedge reset_n)
    if (!reset_n) begin
      epoch <= 1'b0;
      mark <= 1'b0;
      active <= 1'b0;
      long_held <= 1'b0;
      arming <= 1'b0;
      lead <= 2'd0;
      remaining <= 7'd0;
      quiet <= 4'd15;
    end else begin
      if (quiet != 4'd15)
        quiet <= quiet + 4'd1;

      if (arming) begin
        if (lead == 2'd0) begin
          epoch <= request_sync;
          mark <= ~mark;
          active <= 1'b1;
          arming <= 1'b0;
          remaining <= long_held ? 7'd127 : 7'd99;
          quiet <= 4'd0;
        end else begin
          lead <= lead - 2'd1;
        end
      end else if (request_sync != epoch && quiet == 4'd15) begin
        active <= 1'b0;
        arming <= 1'b1;
        lead <= LEAD_PERIODS;
        long_held <= long_window;
      end else if (active) begin
        if (remaining == 7'd0) begin
          mark <= ~mark;
          remaining <= long_held ? 7'd127 : 7'd99;
          quiet <= 4'd0;
        end else begin
          remaining <= remaining - 7'd1;
        end
      end
    end

  // the 600 MHz capture runs from two periods ahead of each boundary to two periods after it
  always_ff @(negedge ref_clk or negedge reset_n)
    if (!reset_n)
      wake <= 1'b1;
    else
      wake <= arming || (active && remaining <= {5'd0, LEAD_PERIODS}) || quiet < TAIL_PERIODS;

endmodule
