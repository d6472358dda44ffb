# PRE_PDN_TCL of cf_dblock: pdngen draws -followpins rails from each row's orientation and
# assumes the bottom and top rails differ; a cf_dbl row is VGND-VPWR-VGND, so it drew VDD on
# VGND lines (PSM-0069). Save and remove the cf_dbl rows; post_pdn.tcl puts them back. The
# unithd rows under them carry the same rails (the floorplan stacks both row kinds).
set ::cf_dbl_rows {}
set cf_block [ord::get_db_block]
foreach row [$cf_block getRows] {
    if {[[$row getSite] getName] eq "cf_dbl"} {
        set o [$row getOrigin]
        lappend ::cf_dbl_rows [list $row [$row getName] [$row getSite] [lindex $o 0] [lindex $o 1] \
            [$row getOrient] [$row getDirection] [$row getSiteCount] [$row getSpacing]]
    }
}
foreach r $::cf_dbl_rows { odb::dbRow_destroy [lindex $r 0] }
puts "cf_dblock: [llength $::cf_dbl_rows] cf_dbl rows taken out for pdngen"
