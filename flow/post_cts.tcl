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

# port budgets follow the built tree, so the constraints are read again before timing repair
set ::clock_tree_built 1
source $::env(DAVQUAD_SDC)
source $::env(DAVQUAD_FLOW)/padding.tcl
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
