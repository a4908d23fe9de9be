# final layout with the typical library
set results $::env(RESULTS_DIR)
read_liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

# buffers, inverters and clock gates fed from a clock port, and the registers they clock
proc clock_cells {port} {
  set tree {}
  set registers {}
  set nets [get_nets $port]
  while {[llength $nets] > 0} {
    set next {}
    foreach pin [get_pins -quiet -of_objects $nets -filter "direction == input"] {
      set cell [get_cells -of_objects $pin]
      if {![regexp {__(clk)?(dly)?(buf|inv|dlclkp)} [get_property $cell ref_name]]} {
        if {[regexp {^CLK(_N)?$} [get_property $pin lib_pin_name]]} {
          lappend registers $cell
        }
        continue
      }
      if {[get_property $pin lib_pin_name] ne "GATE" && [lsearch -exact $tree $cell] < 0} {
        lappend tree $cell
        foreach output [get_pins -of_objects $cell -filter "direction == output"] {
          set net [$output net]
          if {$net ne "NULL"} {
            lappend next $net
          }
        }
      }
    }
    set nets $next
  }
  return [list $tree $registers]
}

proc cells_row {label name cells} {
  set sums {0 0 0 0}
  foreach cell $cells {
    set sums [lmap sum $sums part [sta::instance_power $cell [sta::cmd_scene]] {expr {$sum + $part}}]
  }
  return [format "%s %s cells %d internal %.6e switching %.6e leakage %.6e total %.6e" \
    $label $name [llength $cells] {*}$sums]
}

proc clock_rows {path prefix} {
  set file [open $path a]
  foreach clock [get_clocks *] {
    set name [get_name $clock]
    lassign [clock_cells $name] tree registers
    puts $file [cells_row "${prefix}tree" $name $tree]
    puts $file [cells_row "${prefix}registers" $name $registers]
  }
  close $file
}

# no activity is annotated, so clocks toggle at their own rate and every other input at a tenth of
# the fastest clock, and the tool propagates that through the logic
set path $::env(REPORTS_DIR)/6_power_tt.rpt
set file [open $path w]
puts $file "corner tt power"
close $file
report_power -digits 6 >> $path
clock_rows $path ""

# lock, with the activity of the locked state from the RTL bench on every port, flip-flop output and
# clock gate enable, and the tool's propagation through the gates between them
set path $::env(REPORTS_DIR)/6_power_locked.rpt
set file [open $path w]
puts $file "corner tt locked power"
close $file
read_saif -scope davquad_logic $::env(DAVQUAD_ACTIVITY)
report_activity_annotation >> $path
report_power -digits 6 >> $path
clock_rows $path "locked "
