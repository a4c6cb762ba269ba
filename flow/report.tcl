# Final timing, power and antenna reports of the routed logic

set results $::env(RESULTS_DIR)
set report $::env(LOGIC_REPORT)

# load the routed design at both corners
define_corners slow fast
foreach corner {slow fast} {
  foreach library $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $library
  }
}
read_db $results/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(LOGIC_SDC)
read_spef $results/6_final.spef

# Every D bit toggles once in two cycles, as random codes would, and the reset and PD are held.
set_power_activity -input -activity 0.5
set_power_activity -input_ports {rst_n pd} -activity 0

proc section {report title} {
  set out [open $report a]
  puts $out "## $title"
  close $out
}

close [open $report w]

# worst path of each group, and power, at each corner
foreach corner {slow fast} {
  section $report "setup $corner"
  report_checks -path_delay max -scenes $corner -group_path_count 1 -digits 4 >> $report
  section $report "hold $corner"
  report_checks -path_delay min -scenes $corner -group_path_count 1 -digits 4 >> $report
  section $report "power $corner"
  report_power -scene $corner >> $report
}

# shortest path to the decoder outputs
section $report "shortest output fast"
report_checks -path_delay min -scenes fast -to [get_ports {therm[*] bin[*]}] -format full_clock_expanded -digits 4 >> $report

# the same-edge transfer, and every hold path with its padding
section $report "same edge slow"
report_checks -path_delay max -scenes slow -from [all_registers -clock clk] -to [all_registers -clock clk_late] \
  -format full_clock_expanded -digits 4 >> $report
section $report "same edge fast"
report_checks -path_delay min -scenes fast -from [all_registers -clock clk] -to [all_registers -clock clk_late] \
  -format full_clock_expanded -digits 4 >> $report
section $report "hold paths"
foreach corner {slow fast} {
  report_checks -path_delay min -scenes $corner -group_path_count 1000 -endpoint_path_count 1 -digits 4 >> $report
}

# every path from the comparator, and what is left unconstrained
foreach corner {slow fast} {
  section $report "fault set $corner"
  report_checks -path_delay max -scenes $corner -from [get_clocks fault_in] -group_path_count 1000 \
    -endpoint_path_count 1 -format full_clock_expanded -digits 4 >> $report
}
section $report "unconstrained"
check_setup -verbose >> $report

# antenna violations
section $report "antenna"
set antenna_nets [check_antennas]
set out [open $report a]
puts $out "antenna violations $antenna_nets"
close $out

# Stop the late clock for the power-down figure. In power-down the clock driver holds CKD low while CLK
# and D run on, so clk_late is deleted and its port given no activity. set_case_analysis 0 on the port
# would say the same, but report_power then crashes in OpenROAD 26Q2. This comes last, because the
# timing above needs the clock.
set code_pins [concat [all_registers -clock clk_late -clock_pins] [all_registers -clock clk_late -output_pins]]
delete_clock [get_clocks clk_late]
set_power_activity -input_ports clk_late -activity 0
set_power_activity -input_ports pd -activity 0 -duty 1

# report the power in power-down at each corner
foreach corner {slow fast} {
  section $report "power pd $corner"
  report_power -scene $corner >> $report
}

# count the code register pins and decoder outputs that still toggle
set idle_pins [concat $code_pins [get_ports {therm[*] bin[*]}]]
set toggling 0
foreach pin $idle_pins {
  if {[lindex [get_property $pin activity] 0] != 0} {
    incr toggling
  }
}
section $report "power pd idle"
set out [open $report a]
puts $out "idle pins [llength $idle_pins] toggling $toggling"
close $out
