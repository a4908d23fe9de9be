module lock_detect (
  input  logic              clk75,
  input  logic              rst75_n,
  input  logic              tick,
  input  logic              count_valid,
  input  logic [10:0]       count,
  input  logic              qualify,
  input  logic              track,
  output logic              ref_lost,
  output logic              ref_ready,
  output logic              lock_ok,
  output logic              slip,
  output logic signed [7:0] slip_error
);

  localparam logic [1:0] LOSS_CYCLES = 2'd3;
  localparam logic [4:0] RETURN_TICKS = 5'd4;
  localparam logic [4:0] READY_TICKS = 5'd16;
  localparam logic signed [11:0] TARGET = 12'sd512;

  // reference activity
  logic tick_sync, tick_seen, activity;
  logic [1:0] idle;
  logic [4:0] ticks;

  synchroniser tick_synchroniser (.clk(clk75), .rst_n(rst75_n), .d(tick), .q(tick_sync));

  assign activity = tick_sync != tick_seen;

  // a tick arrives every four reference periods, at most three clk75 cycles apart even with the
  // synchroniser's uncertainty, so three idle cycles mean the reference is gone
  always_ff @(posedge clk75 or negedge rst75_n)
    if (!rst75_n) begin
      tick_seen <= 1'b0;
      idle <= 2'd0;
      ticks <= 5'd0;
      ref_lost <= 1'b0;
    end else begin
      tick_seen <= tick_sync;
      if (activity) begin
        idle <= 2'd0;
        if (ticks != READY_TICKS)
          ticks <= ticks + 5'd1;
        if (ticks + 5'd1 >= RETURN_TICKS)
          ref_lost <= 1'b0;
      end else if (idle == LOSS_CYCLES - 2'd1) begin
        ref_lost <= 1'b1;
        ticks <= 5'd0;
      end else begin
        idle <= idle + 2'd1;
      end
    end

  assign ref_ready = ticks == READY_TICKS && !ref_lost;

  // lock and slip
  logic signed [11:0] error;
  logic signed [8:0] slip_sum;
  logic [1:0] good;

  assign error = $signed({1'b0, count}) - TARGET;
  assign slip_sum = $signed({slip_error[7], slip_error}) + $signed(error[8:0]);

  always_ff @(posedge clk75 or negedge rst75_n)
    if (!rst75_n) begin
      good <= 2'd0;
      slip_error <= 8'sd0;
    end else begin
      if (!qualify)
        good <= 2'd0;
      else if (count_valid)
        good <= (error >= -12'sd1 && error <= 12'sd1) ? (good == 2'd2 ? 2'd2 : good + 2'd1) : 2'd0;

      if (!track)
        slip_error <= 8'sd0;
      else if (count_valid) begin
        if (error > 12'sd127 || slip_sum > 9'sd127)
          slip_error <= 8'sd127;
        else if (error < -12'sd128 || slip_sum < -9'sd128)
          slip_error <= -8'sd128;
        else
          slip_error <= slip_sum[7:0];
      end
    end

  assign lock_ok = good == 2'd2;
  assign slip = track && (slip_error > 8'sd2 || slip_error < -8'sd2);

endmodule
