# Worst setup and hold slack of the routed trim logic at the slow and fast corners with a 5% derate
set results $::env(CTRL_FLOW_WORK)/results/ihp-sg13g2/titrim_ctrl/base
set libs $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib

define_corners slow fast
read_liberty -corner slow $libs/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $libs/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# worst_slack_scene answers in seconds
set worst 1e9
foreach corner {slow fast} {
    set scene [sta::find_scene $corner]
    set setup [expr {1e9 * [sta::worst_slack_scene $scene max]}]
    set hold [expr {1e9 * [sta::worst_slack_scene $scene min]}]
    puts "slack_setup_${corner}_ns = [format %.4f $setup]"
    puts "slack_hold_${corner}_ns = [format %.4f $hold]"
    set worst [expr {min($worst, $setup, $hold)}]
}
puts "worst_slack_ns = [format %.4f $worst]"
