# worst paths and power at each corner on the extracted parasitics
set path $::env(REPORTS_DIR)/6_corners.rpt
close [open $path w]
foreach corner $::env(CORNERS) {
  foreach side {max min} {
    set file [open $path a]
    puts $file "corner $corner $side"
    close $file
    report_checks -path_delay $side -scenes $corner -format end -group_path_count 3 -digits 4 >> $path
  }
  set file [open $path a]
  puts $file "corner $corner power"
  close $file
  report_power -scene $corner -digits 6 >> $path
}
report_design_area
