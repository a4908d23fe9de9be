`timescale 1ps / 1ps

module activity_dump;

  string path;
  longint delay_ps, length_ps;

  // the window opens delay_ps after lock and closes with $dumpoff, which marks its end in the file
  initial
    if ($value$plusargs("activity_vcd=%s", path)) begin
      if (!$value$plusargs("activity_delay_ps=%d", delay_ps) || !$value$plusargs("activity_length_ps=%d", length_ps))
        $fatal(1, "activity_vcd needs activity_delay_ps and activity_length_ps");
      @(posedge davquad_logic.locked);
      #(delay_ps);
      $dumpfile(path);
      $dumpvars(0, davquad_logic);
      #(length_ps);
      $dumpoff;
      $dumpflush;
    end

endmodule
