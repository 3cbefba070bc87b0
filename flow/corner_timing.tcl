# Routed sequencer at one Liberty corner

set results $::env(GAIVO_RESULTS)
puts "corner = $::env(GAIVO_CORNER)"
puts "liberty = [file tail $::env(GAIVO_LIBERTY)]"

# Load one corner only
read_liberty $::env(GAIVO_LIBERTY)
read_db $results/6_final.odb
read_spef $results/6_final.spef

# Read the parasitics again after the SDC, because OpenSTA times a load set
# after them wrongly until they are read once more.
set ::clock_tree_built 1
read_sdc $::env(GAIVO_SDC)
read_spef $results/6_final.spef

puts "== check_setup"
check_setup -verbose
puts "== end check_setup"

report_checks -path_delay max -format full_clock_expanded -fields {slew cap} -digits 4
report_checks -path_delay min -format full_clock_expanded -fields {slew cap} -digits 4
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
