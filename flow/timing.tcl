# ----------------------------------------------------------------------------
# timing.tcl    routed search_logic at one Liberty corner
# ----------------------------------------------------------------------------

foreach library $::env(LIBERTY) {
    read_liberty $library
}
set_cmd_units -time ns -capacitance pF

read_db   $::env(RESULTS)/6_final.odb
read_spef $::env(RESULTS)/6_final.spef

# the SDC carries the 5% derate
set ::clock_tree_built 1
source [file dirname [info script]]/constraint.sdc
set_propagated_clock [all_clocks]

# ============================================================================
# Reports
# ============================================================================

check_setup -verbose
report_parasitic_annotation -report_unannotated
report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 4
report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
