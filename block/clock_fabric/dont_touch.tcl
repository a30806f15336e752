# Keep every pt_ck12 instance as the RTL placed it. The flow removes and resizes
# buffers, and the clock buffers are buffers to it. The supplies are joined first, because
# global_connect leaves dont_touch instances unconnected.
source $::env(PLATFORM_DIR)/global_connect.tcl

set kept {}
foreach inst [[ord::get_db_block] getInsts] {
  if { [string match pt_ck12__* [[$inst getMaster] getName]] } {
    lappend kept [$inst getName]
  }
}
if { [llength $kept] == 0 } {
  error "dont_touch.tcl: no pt_ck12 instance found"
}
set_dont_touch [get_cells $kept]
puts "dont_touch.tcl: set_dont_touch on [llength $kept] pt_ck12 instances"
