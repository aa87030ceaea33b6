set corner $::env(RATIO_CORNER)
set results $::env(RATIO_RESULTS)

# design at one corner
foreach library $::env(RATIO_LIBRARY) {
    puts "library $library"
    read_liberty $library
}
read_db $results/6_final.odb
read_sdc $::env(RATIO_ROOT)/flow/ratio_ctrl.sdc
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# the constraints carry the derate, which is set again here so that no edit of them can drop it
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# paths
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# figures
puts "corner $corner"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# antennas and size, once, since the layout is the same at both corners
if {$corner eq "slow"} {
    check_antennas -verbose
    report_design_area
    report_cell_usage
}
