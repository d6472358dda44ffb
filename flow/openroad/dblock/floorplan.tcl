# POST_FLOORPLAN_TCL of cf_dblock: the current-pulse inputs I_IN and the bias VBIAS are
# analog nets; a kit buffer on them would turn a current into a voltage (I_IN) or load the
# bias with a logic gate (VBIAS). dont_touch on the nets (not on the cells: that breaks
# power hook-up and CTS, ODB-0370) keeps buffer_ports, repair_design, repair_timing off them.
set cf_nets {}
foreach inst [get_cells -quiet *] {
    if {[get_property $inst ref_name] eq "cf__cmpffe_1" || [get_property $inst ref_name] eq "cf__cmbias_1"} {
        foreach p {I_IN VBIAS} {
            set pin [get_pins -quiet [get_full_name $inst]/$p]
            if {$pin ne ""} { lappend cf_nets [get_full_name [get_nets -of_objects $pin]] }
        }
    }
}
set cf_nets [lsort -unique $cf_nets]
puts "cf_dblock dont_touch nets: $cf_nets"
foreach n $cf_nets { set_dont_touch [get_nets $n] }
