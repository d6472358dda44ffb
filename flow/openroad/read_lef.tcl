# Read the platform's tech LEF and one of our LEFs; print every site and master it made.
# Usage: LEF=file.lef openroad -no_init -exit flow/openroad/read_lef.tcl
read_lef $::env(FLOW_HOME)/platforms/sky130hd/lef/sky130_fd_sc_hd.tlef
read_lef $::env(LEF)
foreach lib [[ord::get_db] getLibs] {
  foreach s [$lib getSites] { puts "site [$s getName] [$s getWidth] [$s getHeight]" }
  foreach m [$lib getMasters] { puts "master [$m getName] [$m getWidth] [$m getHeight] [[$m getSite] getName]" }
}
