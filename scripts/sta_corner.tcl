# Timing of the routed sequencer at one corner (openroad -exit, from the project's root)
set results $::env(SEQUENCER_RESULTS)

foreach liberty $::env(SEQUENCER_LIBERTY) {
    read_liberty $liberty
}
read_db $results/6_final.odb
read_spef $results/6_final.spef

# The output budgets need the tree's latencies, so the SDC comes after the parasitics.
# Its loads reach the timer only once the SPEF is read again.
set ::clock_tree_built 1
source $::env(SEQUENCER_SDC)
read_spef $results/6_final.spef

set_timing_derate -early 0.95
set_timing_derate -late 1.05

report_parasitic_annotation -report_unannotated
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -fields {slew cap}
report_checks -path_delay min -group_path_count 3 -fields {slew cap}

# Figures
puts "slack setup [sta::worst_slack -max]"
puts "slack hold [sta::worst_slack -min]"

set block [ord::get_db_block]
set cells 0
foreach instance [$block getInsts] {
    set type [[$instance getMaster] getType]
    if {[string match CORE* $type] && $type ni {CORE_SPACER CORE_WELLTAP}} { incr cells }
}
set core [$block getCoreArea]
set micron [$block getDbUnitsPerMicron]
puts "cells $cells"
puts "core_area_um2 [expr {double([$core dx]) * [$core dy] / $micron / $micron}]"
