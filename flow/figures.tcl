# Timing reports for the flow figures

set timing_file $::env(REPORTS_DIR)/6_corner_timing.rpt
set register_file $::env(REPORTS_DIR)/6_register_timing.rpt
set setup_file $::env(REPORTS_DIR)/6_check_setup.rpt
file delete -force $timing_file $register_file $setup_file

# Extract each corner with its own RC rules
# The stock final report extracts once and reads that SPEF at every corner,
# so each corner's wires are extracted again here and read for that corner alone.
foreach corner $::env(CORNERS) {
  set rules $::env([string toupper $corner]_RCX_RULES)
  set spef $::env(RESULTS_DIR)/6_final_$corner.spef
  extract_parasitics -ext_model_file $rules
  write_spef $spef
  read_spef -corner $corner $spef
  puts "figures: corner $corner extracted with [file tail $rules]"
}

# Check that every endpoint is constrained
check_setup -verbose > $setup_file

# Report the worst path of each group at each corner, and between registers
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    report_checks -path_delay $delay -scenes $corner -group_path_count 1 \
      -format full -digits 4 >> $timing_file
  }
  report_checks -path_delay max -scenes $corner -path_group clk \
    -from [all_registers -clock_pins] -to [all_registers -data_pins] \
    -format full -digits 4 >> $register_file
}
