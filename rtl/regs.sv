module regs (
  input  logic        pclk,
  input  logic        presetn,
  input  logic        psel,
  input  logic        penable,
  input  logic        pwrite,
  input  logic [7:0]  paddr,
  input  logic [31:0] pwdata,
  output logic [31:0] prdata,
  output logic        pready,
  output logic        pslverr,
  input  logic        clk75,
  input  logic        rst75_n,
  output logic        manual,
  output logic [3:0]  manual_band,
  output logic [2:0]  manual_trim,
  output logic [9:0]  trim_target,
  output logic [3:0]  step_min,
  output logic        restart,
  output logic        clear_flags,
  input  logic [23:0] status,
  input  logic [1:0]  sticky,
  input  logic [26:0] counts,
  input  logic [23:0] search
);

  localparam logic [7:0] CONTROL = 8'h00;
  localparam logic [7:0] TRIM_TARGET = 8'h04;
  localparam logic [7:0] STEP_MIN = 8'h08;
  localparam logic [7:0] COMMAND = 8'h0c;
  localparam logic [7:0] STATUS = 8'h10;
  localparam logic [7:0] FLAGS = 8'h14;
  localparam logic [7:0] COUNTS = 8'h18;
  localparam logic [7:0] SEARCH = 8'h1c;

  // the count of 2.40 GHz over 100 reference periods, in 600 MHz periods
  localparam logic [9:0] TRIM_TARGET_RESET = 10'd400;
  // two counts over 128 periods: the smallest bank step near 4.8 GHz (about 31 MHz, 3.3 counts) always
  // reads at least two, while a count that does not follow reads at most one
  localparam logic [3:0] STEP_MIN_RESET = 4'd2;

  localparam int CONFIG_BITS = 24;
  localparam int STATUS_BITS = 77;

  logic preset_n;
  reset_synchroniser apb_reset (.clk(pclk), .rst_n(presetn), .rst_sync_n(preset_n));

  // bus side
  logic [7:0] control_reg;
  logic [9:0] target_reg;
  logic [3:0] step_reg;
  logic [1:0] command_pending;
  logic config_pending, config_request, config_ack_sync;
  logic [CONFIG_BITS-1:0] config_hold;
  logic status_request, status_ack_sync;
  logic [STATUS_BITS-1:0] status_copy;
  logic access, write, mapped;
  logic config_request_sync, config_seen, status_request_sync, status_seen;
  logic [STATUS_BITS-1:0] status_hold;
  logic [7:0] control_reg_75;

  assign access = psel && penable;
  assign write = access && pwrite;
  assign mapped = paddr[7:5] == 3'd0 && paddr[1:0] == 2'd0;
  assign pready = 1'b1;
  assign pslverr = access && !mapped;

  // handshakes, on the free-running bus clock so that the status copy follows clk75 between accesses
  logic config_move, status_move;

  assign config_move = config_pending && config_ack_sync == config_request;
  assign status_move = status_ack_sync == status_request;

  always_ff @(posedge pclk or negedge preset_n)
    if (!preset_n) begin
      config_request <= 1'b0;
      status_request <= 1'b0;
    end else begin
      if (config_move)
        config_request <= ~config_request;
      if (status_move)
        status_request <= ~status_request;
    end

  // register bank, clocked for a write and while a configuration waits for its transfer
  logic bank_enable, bank_pclk;

  assign bank_enable = write || config_pending;
  clock_gate bank_gate (.clk(pclk), .enable(bank_enable), .gated(bank_pclk));

  always_ff @(posedge bank_pclk or negedge preset_n)
    if (!preset_n) begin
      control_reg <= {1'b0, 3'd4, 4'd8};
      target_reg <= TRIM_TARGET_RESET;
      step_reg <= STEP_MIN_RESET;
      command_pending <= 2'd0;
      config_pending <= 1'b0;
      config_hold <= {2'd0, STEP_MIN_RESET, TRIM_TARGET_RESET, 1'b0, 3'd4, 4'd8};
    end else begin
      // configuration toward clk75, one transfer at a time
      if (config_move) begin
        config_hold <= {command_pending, step_reg, target_reg, control_reg};
        command_pending <= 2'd0;
        config_pending <= 1'b0;
      end

      if (write) begin
        case (paddr)
          CONTROL: control_reg <= pwdata[7:0];
          TRIM_TARGET: target_reg <= pwdata[9:0];
          STEP_MIN: step_reg <= pwdata[3:0];
          COMMAND: command_pending <= pwdata[1:0];
          default: ;
        endcase
        if (paddr == CONTROL || paddr == TRIM_TARGET || paddr == STEP_MIN || paddr == COMMAND)
          config_pending <= 1'b1;
      end
    end

  // status copy, clocked only when a handshake offers a word that differs from it
  // the compare, rather than a flag from clk75, also mends a copy taken while a reset of either side
  // left the handshake out of step
  logic copy_enable, copy_pclk;

  assign copy_enable = status_move && status_hold != status_copy;
  clock_gate copy_gate (.clk(pclk), .enable(copy_enable), .gated(copy_pclk));

  always_ff @(posedge copy_pclk or negedge preset_n)
    if (!preset_n)
      status_copy <= '0;
    else
      status_copy <= status_hold;

  logic [23:0] status_read, search_read;
  logic [1:0] sticky_read;
  logic [26:0] counts_read;

  assign {search_read, counts_read, sticky_read, status_read} = status_copy;

  always_comb begin
    prdata = 32'd0;
    if (psel && !pwrite)
      case (paddr)
        CONTROL: prdata = {24'd0, control_reg};
        TRIM_TARGET: prdata = {22'd0, target_reg};
        STEP_MIN: prdata = {28'd0, step_reg};
        STATUS: prdata = {8'd0, status_read};
        FLAGS: prdata = {30'd0, sticky_read};
        COUNTS: prdata = {5'd0, counts_read};
        SEARCH: prdata = {8'd0, search_read};
        default: ;
      endcase
  end

  // clk75 side
  synchroniser config_synchroniser (.clk(clk75), .rst_n(rst75_n), .d(config_request), .q(config_request_sync));
  synchroniser status_synchroniser (.clk(clk75), .rst_n(rst75_n), .d(status_request), .q(status_request_sync));
  synchroniser config_ack_synchroniser (.clk(pclk), .rst_n(preset_n), .d(config_seen), .q(config_ack_sync));
  synchroniser status_ack_synchroniser (.clk(pclk), .rst_n(preset_n), .d(status_seen), .q(status_ack_sync));

  assign manual = control_reg_75[7];
  assign manual_band = control_reg_75[3:0];
  assign manual_trim = control_reg_75[6:4];

  logic config_arrived, status_wanted;

  assign config_arrived = config_request_sync != config_seen;
  assign status_wanted = status_request_sync != status_seen;

  always_ff @(posedge clk75 or negedge rst75_n)
    if (!rst75_n) begin
      config_seen <= 1'b0;
      status_seen <= 1'b0;
    end else begin
      config_seen <= config_request_sync;
      status_seen <= status_request_sync;
    end

  // configuration, clocked when a transfer arrives and once more to end the command pulses
  logic config_enable, config_clk75;

  assign config_enable = config_arrived || restart || clear_flags;
  clock_gate config_gate (.clk(clk75), .enable(config_enable), .gated(config_clk75));

  always_ff @(posedge config_clk75 or negedge rst75_n)
    if (!rst75_n) begin
      control_reg_75 <= {1'b0, 3'd4, 4'd8};
      trim_target <= TRIM_TARGET_RESET;
      step_min <= STEP_MIN_RESET;
      restart <= 1'b0;
      clear_flags <= 1'b0;
    end else begin
      restart <= 1'b0;
      clear_flags <= 1'b0;
      if (config_arrived) begin
        control_reg_75 <= config_hold[7:0];
        trim_target <= config_hold[17:8];
        step_min <= config_hold[21:18];
        restart <= config_hold[22];
        clear_flags <= config_hold[23];
      end
    end

  // status word, clocked only when a request finds it changed
  logic [STATUS_BITS-1:0] status_word;
  logic status_enable, status_clk75;

  assign status_word = {search, counts, sticky, status};
  assign status_enable = status_wanted && status_word != status_hold;
  clock_gate status_gate (.clk(clk75), .enable(status_enable), .gated(status_clk75));

  always_ff @(posedge status_clk75 or negedge rst75_n)
    if (!rst75_n)
      status_hold <= '0;
    else
      status_hold <= status_word;

endmodule
