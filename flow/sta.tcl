# ONE CORNER
foreach library $::env(BADRO_LIB) {
  read_liberty $library
}
read_verilog $::env(BADRO_RESULTS)/6_final.v
link_design badro_ctl
read_spef $::env(BADRO_RESULTS)/6_final.spef
report_parasitic_annotation

# CONSTRAINTS AND DERATES
set ::clock_tree_built 1
set sta_recovery_removal_checks_enabled 1
read_sdc $::env(BADRO_SDC)
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PATHS
check_setup -verbose
report_checks -path_delay max -format full_clock_expanded -fields {slew cap net fanout}
report_checks -path_delay min -format full_clock_expanded -fields {slew cap net fanout}

# FIGURES
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
