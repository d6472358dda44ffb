# OpenROAD: pin access of every cell of $CF_LEF, one instance each (flow/openroad/pin_access.py).
set P $::env(FLOW_HOME)/platforms/sky130hd
read_lef $P/lef/sky130_fd_sc_hd.tlef
read_lef $P/lef/sky130_fd_sc_hd_merged.lef
read_lef $::env(CF_LEF)
read_verilog $::env(CF_VERILOG)
link_design top
set block [ord::get_db_block]
set width 0
foreach inst [$block getInsts] { incr width [expr {[[$inst getMaster] getWidth] + 460}] }
set w [expr {($width + 2 * 2760) / 1000.0}]
initialize_floorplan -die_area "0 0 $w 8.16" -core_area "2.76 2.72 [expr {$w - 2.76}] 5.44" -site unithd
source $P/make_tracks.tcl
set x 2760
foreach inst [$block getInsts] {
  $inst setLocation $x 2720
  $inst setPlacementStatus PLACED
  incr x [expr {[[$inst getMaster] getWidth] + 460}]
}
place_pins -hor_layers met3 -ver_layers met2
set_routing_layers -signal met1-met5
pin_access
puts "Complete pin access"
