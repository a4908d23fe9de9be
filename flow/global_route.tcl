source $::env(DAVQUAD_FLOW)/padding.tcl

# two access points a pin instead of three save a third of the pin access time, and one leaves the
# full adders without a legal pattern
rename pin_access stock_pin_access
proc pin_access {args} {
  stock_pin_access -min_access_points 2 {*}$args
}

# antennas are repaired here against 15 % of the rule's ratios, about 240 diodes, because detailed
# routes can be several times longer on one layer than the global route, and a violation left for
# the check after detailed routing costs another pin access and routing pass
rename repair_antennas stock_repair_antennas
proc repair_antennas {args} {
  stock_repair_antennas -ratio_margin 85 {*}$args
}
