# Final slack at one corner

# Load the corner's library and the routed block
read_liberty $::env(PHOMAP_LIBERTY)
read_db $::env(PHOMAP_ODB)

# Extract parasitics with the kit's rules for the corner
# The rules carry no via resistance, so each cut layer gets the kit's value first.
foreach {layer ohms} {mcon 9.3 via 4.5 via2 3.41 via3 3.41 via4 0.38} {
  [[ord::get_db_tech] findLayer $layer] setResistance $ohms
}
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(PHOMAP_RULES)
write_spef $::env(PHOMAP_SPEF)
read_spef $::env(PHOMAP_SPEF)

# Constrain with the tree's latencies
read_sdc $::env(PHOMAP_SDC)
set_propagated_clock [all_clocks]
sta::set_recovery_removal_checks_enabled 1

# Report the worst paths for reading
set paths $::env(PHOMAP_PATHS)
report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} -digits 3 > $paths.setup.txt
report_checks -path_delay min -group_path_count 5 -fields {slew cap fanout} -digits 3 > $paths.hold.txt
report_check_types -max_slew -max_capacitance -max_fanout -violators -digits 3 > $paths.electrical.txt

# Print the figures
puts "corner $::env(PHOMAP_CORNER)"
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
puts "max slew violation count [sta::max_slew_violation_count]"
puts "max cap violation count [sta::max_capacitance_violation_count]"
puts "max fanout violation count [sta::max_fanout_violation_count]"
check_antennas -report_file $paths.antenna.txt
