module trim_search (
  input  logic        clk75,
  input  logic        rst75_n,
  input  logic        start,
  input  logic        abort,
  input  logic        count_valid,
  input  logic [10:0] count,
  input  logic [9:0]  target,
  output logic        measure,
  output logic [2:0]  trim,
  output logic        done,
  output logic [9:0]  free_count
);

  // a higher trim code removes capacitance, so the free-running count rises with the code
  typedef enum logic [1:0] {IDLE, SEARCH, BRACKET} trim_state_t;
  trim_state_t state;
  logic [2:0] decided, bit_mask, tried;
  logic [10:0] tried_count;
  logic [11:0] tried_distance, distance;

  assign distance = count > {1'b0, target} ? {1'b0, count - {1'b0, target}} : {1'b0, {1'b0, target} - count};
  assign tried_distance = tried_count > {1'b0, target} ? {1'b0, tried_count - {1'b0, target}}
                                                       : {1'b0, {1'b0, target} - tried_count};

  // the clock stops once the search is idle and its pulses are back low, which holds every flop
  logic clock_enable, gated_clk75;

  assign clock_enable = start || state != IDLE || measure || done;
  clock_gate search_gate (.clk(clk75), .enable(clock_enable), .gated(gated_clk75));

  always_ff @(posedge gated_clk75 or negedge rst75_n)
    if (!rst75_n) begin
      state <= IDLE;
      decided <= 3'd0;
      bit_mask <= 3'd0;
      tried <= 3'd0;
      tried_count <= 11'd0;
      trim <= 3'd4;
      measure <= 1'b0;
      done <= 1'b0;
      free_count <= 10'd0;
    end else begin
      measure <= 1'b0;
      done <= 1'b0;

      if (abort) begin
        state <= IDLE;
      end else if (start) begin
        decided <= 3'd0;
        bit_mask <= 3'b100;
        trim <= 3'b100;
        measure <= 1'b1;
        state <= SEARCH;
      end else if (count_valid) begin
        case (state)
          // three binary decisions
          SEARCH: begin
            tried <= trim;
            tried_count <= count;
            if (bit_mask == 3'b001) begin
              if (count <= {1'b0, target})
                trim <= trim == 3'd7 ? 3'd6 : trim + 3'd1;
              else
                trim <= trim - 3'd1;
              state <= BRACKET;
            end else begin
              decided <= count <= {1'b0, target} ? trim : decided;
              trim <= (count <= {1'b0, target} ? trim : decided) | (bit_mask >> 1);
              bit_mask <= bit_mask >> 1;
            end
            measure <= 1'b1;
          end

          // the two codes either side of the target, ties to the slower one
          BRACKET: begin
            if (distance < tried_distance || (distance == tried_distance && trim < tried)) begin
              free_count <= count[9:0];
            end else begin
              trim <= tried;
              free_count <= tried_count[9:0];
            end
            done <= 1'b1;
            state <= IDLE;
          end

          default: ;
        endcase
      end
    end

endmodule
