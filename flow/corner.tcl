# DESIGN
# One corner at a time on the routed netlist. The flow's RCX rules have a
# single corner, so both corners read the same nominal SPEF.
foreach library $::env(CORNER_LIBS) {
  read_liberty $library
}
read_verilog $::env(RESULTS)/6_final.v
link_design schwa_cal
read_sdc $::env(SCHWA_SDC)
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

# CHECKS
report_parasitic_annotation
check_setup -verbose
report_check_types -max_slew -max_capacitance -max_fanout -violators

# PATHS
report_checks -path_delay max -format full_clock_expanded -fields {slew capacitance}
report_checks -path_delay min -format full_clock_expanded -fields {slew capacitance}

# SLACK
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
