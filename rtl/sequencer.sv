module sequencer (
  input  logic       clk75,
  input  logic       rst75_n,
  input  logic       ref_lost,
  input  logic       ref_ready,
  input  logic       lock_ok,
  input  logic       slip,
  input  logic       count_valid,
  input  logic       trim_done,
  input  logic [2:0] trim_code,
  input  logic       band_done,
  input  logic       band_passed,
  input  logic [3:0] band_code,
  input  logic       manual,
  input  logic [3:0] manual_band,
  input  logic [2:0] manual_trim,
  input  logic       restart,
  input  logic       clear_flags,
  input  logic       quad_flag,
  input  logic       rotation,
  output logic       trim_start,
  output logic       band_start,
  output logic       abort,
  output logic       lock_measure,
  output logic       long_window,
  output logic       qualify,
  output logic       track,
  output logic [3:0] step,
  output logic [3:0] band,
  output logic [2:0] trim,
  output logic       vco_en,
  output logic       loop_open,
  output logic       out_en,
  output logic       locked,
  output logic       cal_fail,
  output logic       slip_flag,
  output logic       quad_fail,
  output logic [1:0] sticky
);

  localparam logic [7:0] VCO_START_CYCLES = 8'd32;
  localparam logic [7:0] PRESET_CYCLES = 8'd128;
  localparam logic [3:0] LOCK_WINDOWS = 4'd8;

  typedef enum logic [3:0] {
    WAIT = 4'd1,
    TRIM = 4'd2,
    BAND = 4'd3,
    CLOSE = 4'd4,
    LOCKED = 4'd5,
    PRESET = 4'd6,
    HOLD = 4'd7,
    FAIL = 4'd8
  } step_t;

  step_t state;
  logic [7:0] timer;
  logic [3:0] windows, chosen;
  logic [1:0] attempt;
  logic band_started;

  assign step = state;
  assign long_window = state != TRIM;
  assign qualify = state == CLOSE;
  assign track = state == LOCKED;

  // flags, on the free-running clock because the monitors move them at any time in lock
  always_ff @(posedge clk75 or negedge rst75_n)
    if (!rst75_n) begin
      slip_flag <= 1'b0;
      quad_fail <= 1'b0;
      sticky <= 2'd0;
    end else begin
      quad_fail <= state == LOCKED && (quad_flag || !rotation);
      if (state == LOCKED && slip && !restart && !ref_lost)
        slip_flag <= 1'b1;
      else if (clear_flags)
        slip_flag <= 1'b0;
      if (clear_flags) begin
        sticky <= 2'd0;
      end else begin
        if (ref_lost)
          sticky[0] <= 1'b1;
        if (quad_fail)
          sticky[1] <= 1'b1;
      end
    end

  // in lock every other flop holds until a restart, a loss of reference or a slip, so its clock stops
  logic clock_enable, gated_clk75;

  assign clock_enable = state != LOCKED || restart || ref_lost || slip;
  clock_gate steps_gate (.clk(clk75), .enable(clock_enable), .gated(gated_clk75));

  always_ff @(posedge gated_clk75 or negedge rst75_n)
    if (!rst75_n) begin
      state <= WAIT;
      timer <= 8'd0;
      windows <= 4'd0;
      chosen <= 4'd8;
      attempt <= 2'd0;
      band_started <= 1'b0;
      trim_start <= 1'b0;
      band_start <= 1'b0;
      abort <= 1'b0;
      lock_measure <= 1'b0;
      band <= 4'd8;
      trim <= 3'd4;
      vco_en <= 1'b1;
      loop_open <= 1'b1;
      out_en <= 1'b0;
      locked <= 1'b0;
      cal_fail <= 1'b0;
    end else begin
      trim_start <= 1'b0;
      band_start <= 1'b0;
      abort <= 1'b0;
      lock_measure <= 1'b0;

      if (restart) begin
        state <= WAIT;
        abort <= 1'b1;
        band <= 4'd8;
        trim <= 3'd4;
        vco_en <= 1'b1;
        loop_open <= 1'b1;
        out_en <= 1'b0;
        locked <= 1'b0;
        cal_fail <= 1'b0;
      end else if (ref_lost && (state == TRIM || state == BAND)) begin
        // calibration starts again once the reference is back
        state <= WAIT;
        abort <= 1'b1;
        band <= 4'd8;
        trim <= 3'd4;
        vco_en <= 1'b1;
        loop_open <= 1'b1;
      end else if (ref_lost && (state == CLOSE || state == LOCKED || state == PRESET)) begin
        // hold the VCO at vpreset with the drivers gated
        state <= HOLD;
        abort <= 1'b1;
        loop_open <= 1'b1;
        out_en <= 1'b0;
        locked <= 1'b0;
      end else begin
        case (state)
          WAIT:
            if (ref_ready) begin
              if (manual) begin
                band <= manual_band;
                trim <= manual_trim;
                chosen <= manual_band;
                attempt <= 2'd2;
                timer <= PRESET_CYCLES;
                state <= PRESET;
              end else begin
                vco_en <= 1'b0;
                trim_start <= 1'b1;
                state <= TRIM;
              end
            end

          TRIM: begin
            trim <= trim_code;
            if (trim_done) begin
              vco_en <= 1'b1;
              timer <= VCO_START_CYCLES;
              band_started <= 1'b0;
              state <= BAND;
            end
          end

          BAND: begin
            if (band_started)
              band <= band_code;
            if (timer != 8'd0) begin
              timer <= timer - 8'd1;
            end else if (!band_started) begin
              band_start <= 1'b1;
              band_started <= 1'b1;
            end
            if (band_done) begin
              band <= band_code;
              if (band_passed) begin
                chosen <= band_code;
                attempt <= 2'd0;
                windows <= 4'd0;
                loop_open <= 1'b0;
                lock_measure <= 1'b1;
                state <= CLOSE;
              end else begin
                cal_fail <= 1'b1;
                state <= FAIL;
              end
            end
          end

          PRESET:
            if (timer != 8'd0) begin
              timer <= timer - 8'd1;
            end else begin
              windows <= 4'd0;
              loop_open <= 1'b0;
              lock_measure <= 1'b1;
              state <= CLOSE;
            end

          // closed, waiting for the lock detector, then the faster and the slower neighbour
          CLOSE:
            if (lock_ok) begin
              out_en <= 1'b1;
              locked <= 1'b1;
              state <= LOCKED;
            end else if (count_valid) begin
              windows <= windows + 4'd1;
              if (windows + 4'd1 >= LOCK_WINDOWS) begin
                loop_open <= 1'b1;
                abort <= 1'b1;
                timer <= PRESET_CYCLES;
                if (attempt == 2'd0 && chosen != 4'd0) begin
                  band <= chosen - 4'd1;
                  attempt <= 2'd1;
                  state <= PRESET;
                end else if (attempt != 2'd2 && chosen != 4'd15) begin
                  band <= chosen + 4'd1;
                  attempt <= 2'd2;
                  state <= PRESET;
                end else begin
                  band <= chosen;
                  cal_fail <= 1'b1;
                  state <= FAIL;
                end
              end
            end

          LOCKED:
            if (slip) begin
              // recalibrate from the reference wait
              abort <= 1'b1;
              out_en <= 1'b0;
              locked <= 1'b0;
              band <= 4'd8;
              trim <= 3'd4;
              loop_open <= 1'b1;
              state <= WAIT;
            end

          HOLD:
            if (!ref_lost) begin
              windows <= 4'd0;
              loop_open <= 1'b0;
              lock_measure <= 1'b1;
              state <= CLOSE;
            end

          default: ;
        endcase
      end
    end

endmodule
