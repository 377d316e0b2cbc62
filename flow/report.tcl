# Routed timing at one corner
set results $::env(PIXEL_RESULTS)
set corner $::env(PIXEL_CORNER)

# load the routed design
foreach lib $::env(PIXEL_LIBS) {
  read_liberty $lib
}
read_db $results/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(PIXEL_SDC)
read_spef $results/6_final.spef

# Set the 5 % derate here too, so that the figures hold it whatever the SDC sets.
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# report the paths
report_checks -path_delay max -group_path_count 4 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 4 -format full_clock_expanded \
  -fields {slew cap fanout} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# count the endpoints that no path reaches
set untimed 0
foreach pin [concat [get_ports [all_outputs]] [all_registers -data_pins]] {
  foreach delay {max min} {
    if { [llength [find_timing_paths -to $pin -path_delay $delay]] == 0 } {
      puts "untimed $delay endpoint [get_full_name $pin]"
      incr untimed
    }
  }
}

# Time the hit path alone. Take each slack at once, because the next search
# frees the path ends of the last.
foreach delay {max min} {
  set ends [find_timing_paths -from [get_ports hit] -to [get_ports hit_out] -path_delay $delay]
  if { [llength $ends] != 1 } {
    puts "error: the hit path has no $delay path"
    exit 1
  }
  set hit_slack($delay) [get_property [lindex $ends 0] slack]
}

# print the figures
puts "figure $corner setup_slack [format %.4f [worst_slack -max]]"
puts "figure $corner hold_slack [format %.4f [worst_slack -min]]"
puts "figure $corner hit_setup_slack [format %.4f $hit_slack(max)]"
puts "figure $corner hit_hold_slack [format %.4f $hit_slack(min)]"
puts "figure $corner slew_violations [sta::max_slew_violation_count]"
puts "figure $corner capacitance_violations [sta::max_capacitance_violation_count]"
puts "figure $corner fanout_violations [sta::max_fanout_violation_count]"
puts "figure $corner untimed_endpoints $untimed"
puts "figure $corner antenna_violations [check_antennas]"
