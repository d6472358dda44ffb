# sta -no_init -exit sta.tcl: OpenSTA sign-off of the routed block.
# env: CF_KIT_LIB CF_OUR_LIB CF_NETLIST CF_SDC CF_SPEF CF_TOP CF_OUR_INSTS (instance names)
#      CF_STA_PATHS (optional): lines "name|report_checks arguments", each reported in a
#      section "=== path name" ... "=== end path name"
read_liberty $::env(CF_KIT_LIB)
read_liberty $::env(CF_OUR_LIB)
read_verilog $::env(CF_NETLIST)
link_design $::env(CF_TOP)
read_sdc $::env(CF_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(CF_SPEF)
puts "=== parasitic annotation"
report_parasitic_annotation -report_unannotated
# output pins with no net at all (e.g. CTS dummy loads): nothing to annotate
set dangling {}
foreach p [get_pins -hierarchical *] {
    set net [get_nets -quiet -of_objects $p]
    if {[get_property $p direction] eq "output" && ($net eq "" || $net eq "NULL")} {
        lappend dangling [get_full_name $p]
    }
}
puts "DANGLING_OUTPUTS $dangling"
puts "=== clocks"
report_clock_properties
puts "=== setup (max)"
report_checks -path_delay max -format full_clock_expanded -fields {slew cap fanout} -digits 3
puts "=== hold (min)"
report_checks -path_delay min -format full_clock_expanded -fields {slew cap fanout} -digits 3
puts "=== worst path through each of our cells (max)"
foreach i $::env(CF_OUR_INSTS) {
    set inst [get_cells $i]
    set ref [get_property $inst ref_name]
    foreach p [get_pins -of_objects $inst -filter "direction == output || direction == tristate"] {
        puts "--- $i ($ref) [get_full_name $p]"
        report_checks -path_delay max -through $p -fields {slew cap} -digits 3
    }
}
if {[info exists ::env(CF_STA_PATHS)]} {
    foreach line [split $::env(CF_STA_PATHS) "\n"] {
        if {[string trim $line] eq ""} { continue }
        set k [string first "|" $line]
        set name [string range $line 0 [expr {$k - 1}]]
        puts "=== path $name"
        eval [list report_checks] [string range $line [expr {$k + 1}] end] [list -fields {slew cap} -digits 3]
        puts "=== end path $name"
    }
}
puts "=== check types"
report_check_types -max_slew -max_capacitance -max_fanout -violators
puts "=== unconstrained"
check_setup -verbose
set wns_max [sta::worst_slack_cmd max]
set wns_min [sta::worst_slack_cmd min]
puts [format "WORST_SLACK_MAX %.4f" [expr {$wns_max / 1e-9}]]
puts [format "WORST_SLACK_MIN %.4f" [expr {$wns_min / 1e-9}]]
puts "STA_DONE"
