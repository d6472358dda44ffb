# PRE_TAPCELL_TCL of cf_dblock: our double-height cells placed (FIRM) before tapcell, one per
# cf_dbl row in a column at the core's left edge, from the second cf_dbl row up, in instance
# name order. Why: the kit's tap pattern (tapcell -distance 14, checkerboard) leaves at most
# 29 free sites between taps in a pair of unithd rows, and cf__cmpffe_1 is 41 sites wide:
# detailed placement cannot legalise it once the taps are in (DPL-0036, measured). Placed
# first, tapcell leaves their area free; they tie their own well and substrate (a tap column
# in each of their rows, cells/cmpffe/DESIGN.md), and Magic drc(full) checks latch-up (LU.2,
# LU.3) on the routed block.
set cf_block [ord::get_db_block]
set cf_rows {}
foreach row [$cf_block getRows] {
    if {[[$row getSite] getName] eq "cf_dbl"} { lappend cf_rows [list [lindex [$row getOrigin] 1] $row] }
}
set cf_rows [lsort -integer -index 0 $cf_rows]
set cf_ours {}
foreach inst [$cf_block getInsts] {
    set site [[$inst getMaster] getSite]
    if {$site ne "NULL" && [$site getName] eq "cf_dbl"} { lappend cf_ours [list [$inst getName] $inst] }
}
set cf_ours [lsort -index 0 $cf_ours]
if {[llength $cf_ours] + 1 > [llength $cf_rows]} {
    error "cf_dblock: [llength $cf_ours] double-height cells, [llength $cf_rows] cf_dbl rows (raise the core size)"
}
set i 1
foreach pair $cf_ours {
    set inst [lindex $pair 1]
    set row [lindex [lindex $cf_rows $i] 1]
    lassign [$row getOrigin] x y
    $inst setOrient [$row getOrient]
    $inst setLocation $x $y
    $inst setPlacementStatus FIRM
    puts "cf_dblock: [lindex $pair 0] ([[$inst getMaster] getName]) at ([expr {$x / 1000.0}], [expr {$y / 1000.0}]) [$row getOrient], row [$row getName]"
    incr i
}
