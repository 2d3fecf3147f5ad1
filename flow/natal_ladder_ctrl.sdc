# natal_ladder_ctrl constraints

source /opt/signoff/sdc.tcl

current_design natal_ladder_ctrl

# Look up ports strictly
# get_ports only warns on a name that matches nothing, which would leave a
# port unconstrained without stopping the flow.
proc existing_ports {names} {
  foreach name $names {
    if {[llength [get_ports -quiet $name]] == 0} {
      error "no port matches $name"
    }
  }
  return [get_ports $names]
}

# 16 MHz tester reference
create_clock -name clk -period 62.5 [existing_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate cells and nets by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load at the ports
set inputs [existing_ports {rst_n start osc mode[*] fuse[*] force_code[*]}]
set outputs [existing_ports {trim[*] tune done fail}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [concat [existing_ports clk] $inputs]
set_load 0.01 $outputs

# Budgets from the mean clock arrival at the registers
set outside [at_mean_arrival clk]
set_input_delay {*}$outside -max 12.5 $inputs
set_input_delay {*}$outside -min 0.5 $inputs
set_output_delay {*}$outside -max 12.5 $outputs
set_output_delay {*}$outside -min 0.0 $outputs

# Bound the asynchronous inputs
# rst_n, start and osc change without reference to clk and each lands on a
# two-flop synchroniser, so a hold or removal check on them means nothing.
# Their setup side keeps a bound that leaves the synchroniser most of a period.
set asynchronous [existing_ports {rst_n start osc}]
set_max_delay -ignore_clock_latency 20.0 -from $asynchronous
set_false_path -hold -from $asynchronous
