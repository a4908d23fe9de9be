# the first pass reuses the access points of global routing, and a pass after antenna repair looks
# for them again, because the new diodes have none
set ::routing_passes 0
rename detailed_route stock_detailed_route
proc detailed_route {args} {
  if {[incr ::routing_passes] == 1} {
    stock_detailed_route -no_pin_access {*}$args
  } else {
    stock_detailed_route -min_access_points 2 {*}$args
  }
}
