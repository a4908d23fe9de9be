module band_search (
  input  logic        clk75,
  input  logic        rst75_n,
  input  logic        start,
  input  logic        abort,
  input  logic        count_valid,
  input  logic [10:0] count,
  input  logic [9:0]  free_count,
  input  logic [3:0]  step_min,
  output logic        measure,
  output logic [3:0]  band,
  output logic        done,
  output logic        passed,
  output logic [3:0]  chosen,
  output logic [3:0]  search_band,
  output logic [3:0]  disagreements
);

  localparam logic [10:0] TARGET = 11'd512;

  // a higher band code adds capacitance, so the count falls as the code rises
  typedef enum logic [1:0] {IDLE, SEARCH, NEIGHBOURS, PROOF} band_state_t;
  band_state_t state;
  logic [3:0] decided, bit_mask, last;
  logic [10:0] chosen_count, chosen_distance, distance;
  logic above_target, above_free, fresh, wins;
  logic signed [11:0] rise;

  // the free-running count is over 100 periods and the band counts over 128, so 25 times the count
  // is compared with 32 times the free-running count
  assign above_target = count > TARGET;
  assign above_free = {5'd0, count} * 16'd25 > {1'b0, free_count, 5'd0};
  assign distance = count > TARGET ? count - TARGET : TARGET - count;
  assign wins = fresh || distance < chosen_distance;
  assign rise = chosen == 4'd0 ? $signed({1'b0, chosen_count}) - $signed({1'b0, count})
                               : $signed({1'b0, count}) - $signed({1'b0, chosen_count});

  // the clock stops once the search is idle and its pulses are back low, which holds every flop
  logic clock_enable, gated_clk75;

  assign clock_enable = start || state != IDLE || measure || done;
  clock_gate search_gate (.clk(clk75), .enable(clock_enable), .gated(gated_clk75));

  always_ff @(posedge gated_clk75 or negedge rst75_n)
    if (!rst75_n) begin
      state <= IDLE;
      decided <= 4'd0;
      bit_mask <= 4'd0;
      last <= 4'd0;
      fresh <= 1'b0;
      chosen <= 4'd8;
      chosen_count <= 11'd0;
      chosen_distance <= 11'd0;
      band <= 4'd8;
      measure <= 1'b0;
      done <= 1'b0;
      passed <= 1'b0;
      search_band <= 4'd0;
      disagreements <= 4'd0;
    end else begin
      measure <= 1'b0;
      done <= 1'b0;

      if (abort) begin
        state <= IDLE;
      end else if (start) begin
        decided <= 4'd0;
        bit_mask <= 4'b1000;
        band <= 4'b1000;
        passed <= 1'b0;
        disagreements <= 4'd0;
        measure <= 1'b1;
        state <= SEARCH;
      end else if (count_valid) begin
        case (state)
          // binary search, where the comparison with the free-running count decides
          SEARCH: begin
            if (above_target != above_free && disagreements != 4'hf)
              disagreements <= disagreements + 4'd1;
            if (bit_mask == 4'b0001) begin
              search_band <= above_free ? band : decided;
              band <= (above_free ? band : decided) == 4'd0 ? 4'd0 : (above_free ? band : decided) - 4'd1;
              last <= (above_free ? band : decided) == 4'd15 ? 4'd15 : (above_free ? band : decided) + 4'd1;
              fresh <= 1'b1;
              state <= NEIGHBOURS;
            end else begin
              decided <= above_free ? band : decided;
              band <= (above_free ? band : decided) | (bit_mask >> 1);
              bit_mask <= bit_mask >> 1;
            end
            measure <= 1'b1;
          end

          // recount the result and both neighbours, ties to the faster code
          NEIGHBOURS: begin
            fresh <= 1'b0;
            if (wins) begin
              chosen <= band;
              chosen_count <= count;
              chosen_distance <= distance;
            end
            if (band == last) begin
              band <= (wins ? band : chosen) == 4'd0 ? 4'd1 : (wins ? band : chosen) - 4'd1;
              state <= PROOF;
            end else begin
              band <= band + 4'd1;
            end
            measure <= 1'b1;
          end

          // one code faster, which the count must follow by at least step_min
          PROOF: begin
            passed <= rise >= $signed({8'd0, step_min});
            band <= chosen;
            done <= 1'b1;
            state <= IDLE;
          end

          default: ;
        endcase
      end
    end

endmodule
