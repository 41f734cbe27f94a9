set root [file normalize [file join [file dirname [info script]] ..]]
set results $::env(RESULTS_DIR)
set rules $::env(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A

read_db $results/6_final.odb

# slow cells on the maximum RC, fast cells on the minimum
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB_FILES)
read_liberty -corner fast $::env(FAST_LIB_FILES)
read_sdc $root/flow/cic.sdc
set_propagated_clock [all_clocks]

foreach {corner rc} {slow max fast min} {
    define_process_corner -ext_model_index 0 $corner
    extract_parasitics -ext_model_file $rules.$rc.calibre
    write_spef $results/cic_$corner.spef
}
foreach corner {slow fast} {
    read_spef -corner $corner $results/cic_$corner.spef
}

# every register and port must be timed
set registers [llength [all_registers -edge_triggered]]
if {$registers == 0} {
    puts stderr "timing: the routed design has no registers"
    exit 1
}
# check_setup returns 1 when it finds nothing
if {![check_setup -verbose]} {
    puts stderr "timing: check_setup found untimed paths or missing constraints"
    exit 1
}

foreach corner {slow fast} {
    report_checks -corner $corner -path_delay max -format full_clock_expanded
    report_checks -corner $corner -path_delay min -format full_clock_expanded
    set setup($corner) [sta::worst_slack -max -corner $corner]
    set hold($corner) [sta::worst_slack -min -corner $corner]
    puts "timing: $corner setup [format %.3f $setup($corner)] ns, hold [format %.3f $hold($corner)] ns"
}
puts "timing: $registers registers"
puts "setup_slack_ns = [format %.3f [expr {min($setup(slow), $setup(fast))}]]"
puts "hold_slack_ns = [format %.3f [expr {min($hold(slow), $hold(fast))}]]"
