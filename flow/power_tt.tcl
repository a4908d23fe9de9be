# final layout with the typical library
set results $::env(RESULTS_DIR)
read_liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# no activity is annotated, so clocks toggle at their own rate and every other input at a tenth of
# the fastest clock, and the tool propagates that through the logic
set path $::env(REPORTS_DIR)/6_power_tt.rpt
set file [open $path w]
puts $file "corner tt power"
close $file
report_power -digits 6 >> $path

# buffers and inverters fed from each clock port
proc tree_cells {port} {
  set cells {}
  set nets [get_nets $port]
  while {[llength $nets] > 0} {
    set next {}
    foreach pin [get_pins -quiet -of_objects $nets -filter "direction == input"] {
      set cell [get_cells -of_objects $pin]
      if {![regexp {__(clk)?(dly)?(buf|inv)} [get_property $cell ref_name]]} continue
      lappend cells $cell
      foreach output [get_pins -of_objects $cell -filter "direction == output"] {
        set net [$output net]
        if {$net ne "NULL"} {
          lappend next $net
        }
      }
    }
    set nets $next
  }
  return $cells
}

set file [open $path a]
foreach clock [get_clocks *] {
  set name [get_name $clock]
  set sums {0 0 0 0}
  set cells [tree_cells $name]
  foreach cell $cells {
    set sums [lmap sum $sums part [sta::instance_power $cell [sta::cmd_scene]] {expr {$sum + $part}}]
  }
  puts $file [format "tree %s cells %d internal %.6e switching %.6e leakage %.6e total %.6e" \
    $name [llength $cells] {*}$sums]
}
close $file
