`timescale 1ps / 1ps

module reset_tb;

  logic rst_n = 1'b1, presetn = 1'b1;
  logic ref_clk = 1'b0, c600 = 1'b0, c300 = 1'b0, fb = 1'b0, clk75 = 1'b0, pclk = 1'b0;
  logic quad_flag = 1'b0, rotation = 1'b1;
  logic psel = 1'b0, penable = 1'b0, pwrite = 1'b0;
  logic [7:0] paddr = 8'd0;
  logic [31:0] pwdata = 32'd0;
  logic running = 1'b0;

  logic [31:0] prdata;
  logic pready, pslverr;
  logic [3:0] band;
  logic [2:0] trim;
  logic vco_en, loop_open, out_en, locked, ref_lost, slip_flag, cal_fail, quad_fail;

  davquad_logic dut (.*);

  // outputs in one vector, prdata first
  localparam int WIDTH = 32 + 2 + 4 + 3 + 8;
  wire [WIDTH-1:0] outputs = {prdata, pready, pslverr, band, trim, vco_en, loop_open, out_en,
                              locked, ref_lost, slip_flag, cal_fail, quad_fail};
  logic [WIDTH-1:0] unknown = '0;

  // divider chain and reference, started only once the reset has been checked without clocks
  always #833 if (running) c600 = ~c600;
  always @(posedge c600) #100 c300 = ~c300;
  always @(posedge c300) #100 fb = ~fb;
  always @(posedge fb) #100 clk75 = ~clk75;
  always #3333 if (running) ref_clk = ~ref_clk;
  always #10000 if (running) pclk = ~pclk;

  task automatic check(input string where);
    int found = 0;
    for (int i = 0; i < WIDTH; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1) begin
        unknown[i] = 1'b1;
        found++;
      end
    $display("%s: %0d unknown output bits", where, found);
  endtask

  task automatic expect_defaults(input string where);
    if (band !== 4'd8 || trim !== 3'd4 || vco_en !== 1'b1 || loop_open !== 1'b1 || out_en !== 1'b0)
      $display("%s: outputs differ from the safe defaults (band %b trim %b vco_en %b loop_open %b out_en %b)",
               where, band, trim, vco_en, loop_open, out_en);
  endtask

  int total;

  // an asynchronous reset acts on its falling edge in simulation, so both resets are asserted at 10 ps
  initial begin
    #10;
    rst_n = 1'b0;
    presetn = 1'b0;
    #990;
    check("in reset, no clock yet");
    expect_defaults("in reset, no clock yet");

    running = 1'b1;
    #2000000;
    check("in reset, clocks running");
    expect_defaults("in reset, clocks running");

    @(negedge pclk) begin
      rst_n = 1'b1;
      presetn = 1'b1;
    end
    #3000000;
    check("after release");

    psel = 1'b1;
    paddr = 8'h10;
    #1;
    check("status read");

    total = 0;
    for (int i = 0; i < WIDTH; i++)
      total += unknown[i];
    $display("reset_unknowns = %0d", total);
    $finish;
  end

endmodule
