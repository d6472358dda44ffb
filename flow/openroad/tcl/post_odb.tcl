# openroad -exit post_odb.tcl: facts and netlists from the routed block.
# env: CF_ODB (6_final.odb), CF_PWR_V (netlist with power pins, written here),
#      CF_ANT_RPT (antenna report, written here), CF_PREFIX (our cell prefix, cf__)
# Prints machine-readable lines: DIE, CORE, INSTS, OURS, MASTER, then ANT-* from check_antennas.
read_db $::env(CF_ODB)
set block [ord::get_db_block]
set dbu [$block getDbUnitsPerMicron]
set d [$block getDieArea]
set c [$block getCoreArea]
proc um {v} { return [format %.3f [expr {double($v) / $::dbu}]] }
puts "DIE [um [$d xMin]] [um [$d yMin]] [um [$d xMax]] [um [$d yMax]]"
puts "CORE [um [$c xMin]] [um [$c yMin]] [um [$c xMax]] [um [$c yMax]]"
set n 0; set nphys 0; set nours 0
array set cnt {}
foreach inst [$block getInsts] {
    incr n
    set m [[$inst getMaster] getName]
    if {![info exists cnt($m)]} { set cnt($m) 0 }
    incr cnt($m)
    if {[string match "$::env(CF_PREFIX)*" $m]} { incr nours }
    if {[regexp {__(fill|tap|decap|fakediode|diode)} $m]} { incr nphys }
}
puts "INSTS $n [expr {$n - $nphys}] $nphys"
puts "OURS $nours"
foreach m [lsort [array names cnt]] { puts "MASTER $m $cnt($m)" }
# netlist with power pins, physical-only cells kept (taps, fill, decap are in the
# layout too, so the LVS reference must hold them)
write_verilog -include_pwr_gnd $::env(CF_PWR_V)
check_antennas -report_file $::env(CF_ANT_RPT)
puts "POST_ODB_DONE"
