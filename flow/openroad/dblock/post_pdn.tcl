# POST_PDN_TCL of cf_dblock: the cf_dbl rows saved by pre_pdn.tcl, recreated as they were.
set cf_block [ord::get_db_block]
foreach r $::cf_dbl_rows {
    lassign $r _ name site x y orient dir n spacing
    odb::dbRow_create $cf_block $name $site $x $y $orient $dir $n $spacing
}
puts "cf_dblock: [llength $::cf_dbl_rows] cf_dbl rows recreated"
