# Reports of the routed sequencer

set results $::env(FLOW_RESULTS)
set reports $::env(FLOW_REPORTS)
set libs $::env(PLATFORM_DIR)/lib

# Load the routed design at three corners
define_corners slow fast typ
read_liberty -corner slow $libs/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $libs/sg13g2_stdcell_fast_1p32V_m40C.lib
read_liberty -corner typ $libs/sg13g2_stdcell_typ_1p20V_25C.lib
read_db $results/6_final.odb
read_spef $results/6_final.spef
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# Report the worst setup and hold paths at each corner
set timing [open $reports/timing.rpt w]
foreach corner {slow fast} {
    puts $timing "Corner: $corner"
    set scene [sta::find_scene $corner]
    foreach path {max min} {
        set slack [expr {[sta::worst_slack_scene $scene $path] * 1e9}]
        puts $timing "worst slack $path [format %.4f $slack]"
    }
}
close $timing
foreach corner {slow fast} {
    report_checks -scenes $corner -path_delay min_max -fields {slew cap} -digits 4 \
        > $reports/paths_$corner.rpt
}

# Report power in ON at the typical corner
read_vcd -scope elmas_sequencer_activity/dut $::env(FLOW_VCD)
report_activity_annotation -report_unannotated > $reports/activity.rpt
set power [open $reports/power.rpt w]
puts $power "Corner: typ"
close $power
report_power -scene typ -digits 4 >> $reports/power.rpt
