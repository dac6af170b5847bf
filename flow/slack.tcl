# ROUTED DESIGN AT ONE LIBRARY
read_db $env(FLOW_RESULTS)/6_final.odb
read_liberty $env(FLOW_LIB)
read_sdc $env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $env(FLOW_RESULTS)/6_final.spef

# Recovery and removal of the reset flops are timed with setup and hold.
sta::set_recovery_removal_checks_enabled 1

# CONSTRAINTS
if {![check_setup -verbose -no_input_delay -no_output_delay -multiple_clock -no_clock \
        -unconstrained_endpoints -loops -generated_clocks]} {
    puts stderr "check_setup: constraints incomplete"
    exit 1
}

# SLACK
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
