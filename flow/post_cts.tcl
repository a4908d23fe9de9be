# the snapshot samples the clk75 level, so its flop is fed from the port ahead of the clock tree,
# whose insertion delay would otherwise add to the divider ripple
set block [ord::get_db_block]
set port_net [$block findNet clk75]
set moved 0
foreach inst [$block getInsts] {
  if {[string first {capture.levels_raw[2]} [string map {\\ {}} [$inst getName]]] != 0} continue
  set data [$inst findITerm D]
  set leaf [$data getNet]
  $data disconnect
  $data connect $port_net
  incr moved

  # tree buffers left without loads
  while {[llength [$leaf getITerms]] == 1 && [llength [$leaf getBTerms]] == 0} {
    set driver [[lindex [$leaf getITerms] 0] getInst]
    set input [[$driver findITerm A] getNet]
    odb::dbInst_destroy $driver
    odb::dbNet_destroy $leaf
    set leaf $input
  }
}
if {$moved != 1} {
  error "the clk75 level flop was not found"
}

# the ungated c600 sinks (the capture's clock gate and the wake synchroniser) sit together by the port
# and are driven by it directly, because each buffer of the tree built for them draws about 60 uW at
# 600 MHz and adds a quarter of a nanosecond ahead of the flops that sample the divider levels
set port_net [$block findNet c600]
set removed 0
while 1 {
  set buffers {}
  foreach iterm [$port_net getITerms] {
    if {[string match sky130_fd_sc_hd__clkbuf_* [[[$iterm getInst] getMaster] getName]]} {
      lappend buffers [$iterm getInst]
    }
  }
  if {[llength $buffers] == 0} break
  foreach buffer $buffers {
    set output [$buffer findITerm X]
    set leaf [$output getNet]
    if {$leaf ne "NULL"} {
      foreach sink [$leaf getITerms] {
        if {$sink eq $output} continue
        $sink disconnect
        $sink connect $port_net
      }
    }
    odb::dbInst_destroy $buffer
    if {$leaf ne "NULL"} {
      odb::dbNet_destroy $leaf
    }
    incr removed
  }
}
set sinks [lsort [lmap iterm [$port_net getITerms] {string map {\\ {}} [[$iterm getInst] getName]}]]
if {$removed == 0 || [llength $sinks] != 3 || [lindex $sinks 0] ne "capture.capture_gate.gate"
    || ![string match {capture.wake_synchroniser.first*} [lindex $sinks 1]]
    || ![string match {capture.wake_synchroniser.q*} [lindex $sinks 2]]} {
  error "the c600 port drives $sinks after removing $removed buffers"
}

# port budgets follow the built tree, so the constraints are read again before timing repair
set ::clock_tree_built 1
source $::env(DAVQUAD_SDC)
source $::env(DAVQUAD_FLOW)/padding.tcl
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
