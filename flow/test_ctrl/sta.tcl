# Routed test_ctrl at one corner

read_db $::env(STA_ODB)
foreach library $::env(STA_LIBERTY) {
    read_liberty $library
}
set ::clock_tree_built 1
read_sdc $::env(STA_SDC)
set_cmd_units -time ns -capacitance pF
report_units

# Parasitics at the corner's RC
# The flow's own 6_final.spef comes from the platform's single rule set, so
# we extract again with the kit's max rules at slow and min rules at fast.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(STA_RCX_RULES)
write_spef $::env(STA_SPEF)
read_spef $::env(STA_SPEF)
report_parasitic_annotation

# Recovery and removal count as setup and hold
set ::sta_recovery_removal_checks_enabled 1
puts "check_setup [expr {[check_setup -verbose] ? "clean" : "failed"}]"

# Paths for the record
report_checks -path_delay max -group_path_count 3 -digits 3
report_checks -path_delay min -group_path_count 3 -digits 3

report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
