set c600_period 1.666
set clk75_period [expr {8 * $c600_period}]
set ref_period [expr {4 * $c600_period}]
set pclk_period 20.0

# divider chain
create_clock -name c600 -period $c600_period [get_ports c600]
create_clock -name clk75 -period $clk75_period [get_ports clk75]

# each tspc stage of the divider chain adds 0.13 to 0.22 ns, and clk75 is three stages behind c600
set stage_min 0.13
set stage_max 0.22
set_clock_latency -source -early [expr {3 * $stage_min}] [get_clocks clk75]
set_clock_latency -source -late [expr {3 * $stage_max}] [get_clocks clk75]

# reference and bus
create_clock -name ref_clk -period $ref_period [get_ports ref_clk]
create_clock -name pclk -period $pclk_period [get_ports pclk]

set_clock_uncertainty -setup 0.05 [all_clocks]
set_clock_uncertainty -hold 0.02 [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 [all_inputs]
set_load 0.01 [all_outputs]

# bus ports
source /opt/signoff/sdc.tcl
set bus_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set bus_outputs [get_ports {prdata[*] pready pslverr}]
set outside [at_mean_arrival pclk]
set_input_delay {*}$outside -max [expr {0.3 * $pclk_period}] $bus_inputs
set_input_delay {*}$outside -min 0.5 $bus_inputs
set_output_delay {*}$outside -max [expr {0.3 * $pclk_period}] $bus_outputs
set_output_delay {*}$outside -min 0.0 $bus_outputs

# divider levels, one and two tspc stages behind c600
set_input_delay -clock c600 -max $stage_max [get_ports c300]
set_input_delay -clock c600 -min $stage_min [get_ports c300]
set_input_delay -clock c600 -max [expr {2 * $stage_max}] [get_ports fb]
set_input_delay -clock c600 -min [expr {2 * $stage_min}] [get_ports fb]

# resets assert asynchronously and are released through a synchroniser in each domain
set_false_path -from [get_ports {rst_n presetn}]

# synchroniser first stages get one period of the capturing clock and no hold check
set c600_synchronisers [get_pins {capture.mark_synchroniser.first*/D capture.wake_synchroniser.first*/D}]
set clk75_synchronisers [get_pins {
  capture.snapshot_synchroniser.first*/D capture.epoch_synchroniser.first*/D
  lock.tick_synchroniser.first*/D quad_synchroniser.first*/D rotation_synchroniser.first*/D
  registers.config_synchroniser.first*/D registers.status_synchroniser.first*/D
}]
set ref_synchronisers [get_pins prescaler.request_meta*/D]
set pclk_synchronisers [get_pins {
  registers.config_ack_synchroniser.first*/D registers.status_ack_synchroniser.first*/D
}]
set_max_delay -ignore_clock_latency $c600_period -to $c600_synchronisers
set_max_delay -ignore_clock_latency $clk75_period -to $clk75_synchronisers
set_max_delay -ignore_clock_latency $ref_period -to $ref_synchronisers
set_max_delay -ignore_clock_latency $pclk_period -to $pclk_synchronisers
set_false_path -hold -to [concat $c600_synchronisers $clk75_synchronisers $ref_synchronisers $pclk_synchronisers]

# window length is held from the measure command until the request it travels with is seen
set window_length [get_cells capture.request_long*]
set_max_delay -ignore_clock_latency $ref_period -from $window_length -to [get_clocks ref_clk]
set_false_path -hold -from $window_length -to [get_clocks ref_clk]

# epoch is steady for three c600 cycles and more when take lets snapshot_epoch have it
set epoch [get_cells prescaler.epoch*]
set_max_delay -ignore_clock_latency $c600_period -from $epoch -to [get_cells capture.snapshot_epoch*]
set_false_path -hold -from $epoch -to [get_cells capture.snapshot_epoch*]

# snapshot and register words are steady for a clk75 cycle before the handshake reads them
set snapshot [get_cells {capture.levels[* capture.rise_bits* capture.fall_bits* capture.snapshot_epoch*}]
set_max_delay -ignore_clock_latency $clk75_period -from $snapshot -to [get_clocks clk75]
set_false_path -hold -from $snapshot -to [get_clocks clk75]
set_max_delay -ignore_clock_latency $clk75_period -from [get_cells registers.config_hold*] -to [get_clocks clk75]
set_false_path -hold -from [get_cells registers.config_hold*] -to [get_clocks clk75]
set_max_delay -ignore_clock_latency $clk75_period -from [get_cells registers.status_hold*] -to [get_clocks pclk]
set_false_path -hold -from [get_cells registers.status_hold*] -to [get_clocks pclk]

# the rising counter copy is used only from the fourth falling c600 edge after clk75 rises, and the
# falling copy likewise after clk75 falls, so each copy has 3.5 c600 periods to settle and the reads it
# may miss are discarded
set counter_copies [get_cells {capture.rise_bits* capture.fall_bits*}]
set_max_delay [expr {3.5 * $c600_period}] -from [get_clocks clk75] -to $counter_copies
set_false_path -hold -from [get_clocks clk75] -to $counter_copies

# analog controls and flags change at most once a window and the blocks they set settle over
# microseconds, so a bound of one clk75 period is enough
set_max_delay $clk75_period -to [get_ports {
  band[*] trim[*] vco_en loop_open out_en locked ref_lost slip_flag cal_fail quad_fail
}]
