# Sign-off timing of the routed rail_select at one corner

set corner $::env(TIMING_CORNER)
set libraries $::env([string toupper $corner]_LIB_FILES)
set reports $::env(REPORTS_DIR)

# Load the routed design with its own corner alone
foreach library $libraries {
    read_liberty $library
}
set_cmd_units -time ns -capacitance pF
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

# Read the parasitics that the flow extracted from the routed layout
read_spef $::env(RESULTS_DIR)/6_final.spef

# Report the constraints and the worst path of each group
check_setup -verbose > $reports/timing_checks_$corner.rpt
report_checks -path_delay max -group_path_count 1 -digits 3 -fields {slew capacitance} \
    > $reports/timing_setup_$corner.rpt
report_checks -path_delay min -group_path_count 1 -digits 3 -fields {slew capacitance} \
    > $reports/timing_hold_$corner.rpt
