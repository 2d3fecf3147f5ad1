# Timing reports for the flow figures

set timing_file $::env(REPORTS_DIR)/6_corner_timing.rpt
set setup_file $::env(REPORTS_DIR)/6_check_setup.rpt
file delete -force $timing_file $setup_file

# Check that every endpoint is constrained
check_setup -verbose > $setup_file

# Report the worst path of each group at each corner
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    report_checks -path_delay $delay -scenes $corner -group_path_count 1 \
      -format full -digits 4 >> $timing_file
  }
}
