source $::env(DAVQUAD_FLOW)/padding.tcl

# two access points a pin instead of three save a third of the pin access time, and one leaves the
# full adders without a legal pattern
rename pin_access stock_pin_access
proc pin_access {args} {
  stock_pin_access -min_access_points 2 {*}$args
}

# antennas are repaired with margin here, so that detailed routing seldom needs another pass
rename repair_antennas stock_repair_antennas
proc repair_antennas {args} {
  stock_repair_antennas -ratio_margin 20 {*}$args
}
