module count_capture (
  input  logic        rst_n,
  input  logic        clk75,
  input  logic        rst75_n,
  input  logic        c600,
  input  logic        c300,
  input  logic        fb,
  input  logic        mark,
  input  logic        epoch,
  input  logic        wake,
  input  logic        measure,
  input  logic        long_window,
  input  logic        abort,
  output logic        request,
  output logic        request_long,
  output logic        count_valid,
  output logic [10:0] count
);

  localparam logic [3:0] SETTLE_CYCLES = 4'd4;

  logic rst600_n;
  logic mark_sync, mark_seen, take;
  logic snapshot, snapshot_epoch;
  logic [2:0] levels_raw, levels, rise_bits, fall_bits;
  logic [12:0] cycles;
  logic [2:0] cycles_fall;

  // 600 MHz side
  // the capture's clock runs only while the prescaler announces a boundary, which it does two reference
  // periods ahead, so the gate opens well before the mark moves
  // the gate's enable is synchronised on the rising edge, a whole period ahead of the gate's own check, and
  // it comes out of reset open because the prescaler holds wake high until its own reset is released
  // the synchroniser carries the inverse, because a flop with a set is 0.5 ns slower from clock to output
  // at the slow corner and this path has one 600 MHz period
  logic asleep, c600_gated;

  synchroniser wake_synchroniser (.clk(c600), .rst_n(rst_n), .d(!wake), .q(asleep));
  clock_gate capture_gate (.clk(c600), .enable(!asleep), .gated(c600_gated));

  // the reset is released on the rising edge, half a period ahead of the flops it frees, because at the
  // slow corner their removal time is longer than a flop's clock-to-output delay
  // every other flop runs on the falling edge, because no path fits half a period
  reset_synchroniser reset600 (.clk(c600_gated), .rst_n(rst_n), .rst_sync_n(rst600_n));
  synchroniser mark_synchroniser (.clk(~c600_gated), .rst_n(rst600_n), .d(mark), .q(mark_sync));

  // the levels are sampled on every falling edge of c600, half a period after the edge that moves them,
  // when the ripple through the three TSPC stages has settled and the next edge has not started another one
  // a plain flop takes them first, because an enable flop's setup time leaves too little of the half period
  always_ff @(negedge c600_gated)
    levels_raw <= {clk75, fb, c300};

  // a new mark is held in take and acted on one edge later, because the compare and the capture do not
  // fit one 600 MHz period together at the slow corner
  // the extra period is the same at every boundary, so it drops out of every span
  always_ff @(negedge c600_gated or negedge rst600_n)
    if (!rst600_n) begin
      mark_seen <= 1'b0;
      snapshot <= 1'b0;
    end else begin
      mark_seen <= mark_sync;
      snapshot <= mark_seen;
    end

  // the snapshot keeps the levels and both copies of the clk75 counter, and only the copy that is stable
  // at this phase is used
  // no reset here, so that each flop maps to an enable flop and take drives no mux
  always_ff @(negedge c600_gated) begin
    take <= mark_sync != mark_seen;
    if (take) begin
      snapshot_epoch <= epoch;
      levels <= levels_raw;
      rise_bits <= cycles[2:0];
      fall_bits <= cycles_fall;
    end
  end

  // clk75 cycle counter and its copy half a cycle later
  always_ff @(posedge clk75 or negedge rst75_n)
    if (!rst75_n)
      cycles <= 13'd0;
    else
      cycles <= cycles + 13'd1;

  always_ff @(negedge clk75 or negedge rst75_n)
    if (!rst75_n)
      cycles_fall <= 3'd0;
    else
      cycles_fall <= cycles[2:0];

  // snapshot into clk75
  logic snapshot_sync, snapshot_seen, epoch_ack;
  synchroniser snapshot_synchroniser (.clk(clk75), .rst_n(rst75_n), .d(snapshot), .q(snapshot_sync));
  synchroniser epoch_synchroniser (.clk(clk75), .rst_n(rst75_n), .d(epoch), .q(epoch_ack));

  // boundary time in 600 MHz periods
  // the TSPC stages toggle on rising edges, so {clk75, fb, c300} counts down and reads 3'b111 after
  // the edge that raises clk75
  logic [2:0] phase, low_bits;
  logic [12:0] boundary_cycle;
  logic [15:0] stamp;

  assign phase = ~levels;

  // the rising copy settles within phase 1 and the falling copy within phase 5, so the falling copy
  // stands in, one behind, just after clk75 rises
  // both copies are taken one edge after the levels, at phases 3 to 6 and 7 to 2, where neither moves
  always_comb
    if (phase >= 3'd2 && phase <= 3'd5)
      low_bits = rise_bits;
    else if (phase >= 3'd6)
      low_bits = fall_bits;
    else
      low_bits = fall_bits + 3'd1;

  assign boundary_cycle = cycles - {10'd0, cycles[2:0] - low_bits};
  assign stamp = {boundary_cycle, phase};

  // the stamp is registered before the span is taken, because both subtractions do not fit one clk75
  // cycle together at the slow corner
  // boundary_cycle stays put while cycles counts on, so the registered stamp is still right a cycle later
  logic [15:0] held_stamp;

  always_ff @(posedge clk75 or negedge rst75_n)
    if (!rst75_n)
      held_stamp <= 16'd0;
    else
      held_stamp <= stamp;

  // windows
  typedef enum logic [1:0] {IDLE, SETTLE, RUN} window_state_t;
  window_state_t state;
  logic [3:0] settle;
  logic started;
  logic [15:0] last_stamp, span;

  assign span = held_stamp - last_stamp;

  // the boundary stamp and the count change only when a boundary of the running window arrives
  logic boundary, window_clk75;

  assign boundary = !abort && !measure && state == RUN && snapshot_sync != snapshot_seen
                    && snapshot_epoch == request;
  clock_gate window_gate (.clk(clk75), .enable(boundary), .gated(window_clk75));

  always_ff @(posedge window_clk75 or negedge rst75_n)
    if (!rst75_n) begin
      last_stamp <= 16'd0;
      count <= 11'd0;
    end else begin
      last_stamp <= held_stamp;
      if (started)
        count <= span[15:11] != 5'd0 ? 11'h7ff : span[10:0];
    end

  always_ff @(posedge clk75 or negedge rst75_n)
    if (!rst75_n) begin
      state <= IDLE;
      settle <= 4'd0;
      started <= 1'b0;
      request <= 1'b0;
      request_long <= 1'b0;
      snapshot_seen <= 1'b0;
      count_valid <= 1'b0;
    end else begin
      snapshot_seen <= snapshot_sync;
      count_valid <= 1'b0;

      if (abort) begin
        state <= IDLE;
      end else if (measure) begin
        state <= SETTLE;
        settle <= SETTLE_CYCLES;
        request_long <= long_window;
      end else begin
        case (state)
          SETTLE:
            if (settle != 4'd0) begin
              settle <= settle - 4'd1;
            end else if (epoch_ack == request) begin
              request <= ~request;
              started <= 1'b0;
              state <= RUN;
            end
          RUN:
            if (boundary) begin
              started <= 1'b1;
              count_valid <= started;
            end
          default: ;
        endcase
      end
    end

endmodule
