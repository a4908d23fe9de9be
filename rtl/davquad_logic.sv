module davquad_logic (
  input  logic        rst_n,
  input  logic        clk75,
  input  logic        ref_clk,
  input  logic        c600,
  input  logic        c300,
  input  logic        fb,
  input  logic        quad_flag,
  input  logic        rotation,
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
  output logic [3:0]  band,
  output logic [2:0]  trim,
  output logic        vco_en,
  output logic        loop_open,
  output logic        out_en,
  output logic        locked,
  output logic        ref_lost,
  output logic        slip_flag,
  output logic        cal_fail,
  output logic        quad_fail
);

  logic rst75_n;
  logic tick, mark, epoch, wake, request, request_long;
  logic measure, long_window, abort, count_valid;
  logic [10:0] count;
  logic ref_ready, lock_ok, slip, qualify, track;
  logic signed [7:0] slip_error;
  logic trim_start, trim_measure, trim_done;
  logic [2:0] trim_code;
  logic [9:0] free_count;
  logic band_start, band_measure, band_done, band_passed;
  logic [3:0] band_code, chosen_band, search_band, disagreements;
  logic lock_measure;
  logic manual, restart, clear_flags;
  logic [3:0] manual_band, step_min, step;
  logic [2:0] manual_trim;
  logic [9:0] trim_target;
  logic quad_sync, rotation_sync;
  logic [1:0] sticky;

  reset_synchroniser reset75 (.clk(clk75), .rst_n(rst_n), .rst_sync_n(rst75_n));

  ref_prescaler prescaler (
    .rst_n(rst_n), .ref_clk(ref_clk), .request(request), .long_window(request_long),
    .tick(tick), .mark(mark), .epoch(epoch), .wake(wake)
  );

  count_capture capture (
    .rst_n(rst_n), .clk75(clk75), .rst75_n(rst75_n), .c600(c600), .c300(c300), .fb(fb),
    .mark(mark), .epoch(epoch), .wake(wake), .measure(measure), .long_window(long_window), .abort(abort),
    .request(request), .request_long(request_long), .count_valid(count_valid), .count(count)
  );

  assign measure = trim_measure || band_measure || lock_measure;

  lock_detect lock (
    .clk75(clk75), .rst75_n(rst75_n), .tick(tick), .count_valid(count_valid), .count(count),
    .qualify(qualify), .track(track), .ref_lost(ref_lost), .ref_ready(ref_ready),
    .lock_ok(lock_ok), .slip(slip), .slip_error(slip_error)
  );

  trim_search trim_searcher (
    .clk75(clk75), .rst75_n(rst75_n), .start(trim_start), .abort(abort),
    .count_valid(count_valid), .count(count), .target(trim_target), .measure(trim_measure),
    .trim(trim_code), .done(trim_done), .free_count(free_count)
  );

  band_search band_searcher (
    .clk75(clk75), .rst75_n(rst75_n), .start(band_start), .abort(abort),
    .count_valid(count_valid), .count(count), .free_count(free_count), .step_min(step_min),
    .measure(band_measure), .band(band_code), .done(band_done), .passed(band_passed),
    .chosen(chosen_band), .search_band(search_band), .disagreements(disagreements)
  );

  // monitors
  synchroniser quad_synchroniser (.clk(clk75), .rst_n(rst75_n), .d(quad_flag), .q(quad_sync));
  synchroniser #(.RESET_VALUE(1'b1)) rotation_synchroniser (
    .clk(clk75), .rst_n(rst75_n), .d(rotation), .q(rotation_sync)
  );

  sequencer control (
    .clk75(clk75), .rst75_n(rst75_n), .ref_lost(ref_lost), .ref_ready(ref_ready),
    .lock_ok(lock_ok), .slip(slip), .count_valid(count_valid),
    .trim_done(trim_done), .trim_code(trim_code),
    .band_done(band_done), .band_passed(band_passed), .band_code(band_code),
    .manual(manual), .manual_band(manual_band), .manual_trim(manual_trim),
    .restart(restart), .clear_flags(clear_flags), .quad_flag(quad_sync), .rotation(rotation_sync),
    .trim_start(trim_start), .band_start(band_start), .abort(abort), .lock_measure(lock_measure),
    .long_window(long_window), .qualify(qualify), .track(track), .step(step),
    .band(band), .trim(trim), .vco_en(vco_en), .loop_open(loop_open), .out_en(out_en),
    .locked(locked), .cal_fail(cal_fail), .slip_flag(slip_flag), .quad_fail(quad_fail),
    .sticky(sticky)
  );

  regs registers (
    .pclk(pclk), .presetn(presetn), .psel(psel), .penable(penable), .pwrite(pwrite),
    .paddr(paddr), .pwdata(pwdata), .prdata(prdata), .pready(pready), .pslverr(pslverr),
    .clk75(clk75), .rst75_n(rst75_n), .manual(manual), .manual_band(manual_band),
    .manual_trim(manual_trim), .trim_target(trim_target), .step_min(step_min),
    .restart(restart), .clear_flags(clear_flags),
    .status({quad_fail, cal_fail, slip_flag, ref_lost, locked, out_en, loop_open, vco_en,
             5'd0, trim, band, step}),
    .sticky(sticky),
    .counts({count, 6'd0, free_count}),
    .search({slip_error, 4'd0, disagreements, chosen_band, search_band})
  );

endmodule
