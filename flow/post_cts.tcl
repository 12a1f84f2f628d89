# ---------------------------------------------------------------------------------------------------------
# post_cts.tcl: one clock buffer level on OPEN, then repair
# ---------------------------------------------------------------------------------------------------------
# Move the leaves' sinks to the root buffer: TritonCTS splits any net of more than 15 sinks, a leaf limit
# that no option sets
set block [ord::get_db_block]
set roots {}
set leaves {}
foreach inst [$block getInsts] {
  set name [$inst getName]
  if { [string match "clkbuf_0_*" $name] } { lappend roots $inst }
  if { [string match "clkbuf_*" $name] && ![string match "clkbuf_0_*" $name] } { lappend leaves $inst }
}
if { [llength $roots] != 1 } {
  utl::error FLW 1 "post_cts.tcl: [llength $roots] root clock buffers (clkbuf_0_*), expected one"
}
set root_net [[[lindex $roots 0] findITerm X] getNet]
foreach leaf $leaves {
  if { [[[$leaf findITerm A] getNet] getName] ne [$root_net getName] } {
    utl::error FLW 2 "post_cts.tcl: [$leaf getName] is not driven by the root buffer: a deeper tree than expected"
  }
  set leaf_net [[$leaf findITerm X] getNet]
  foreach iterm [$leaf_net getITerms] {
    if { [$iterm getInst] ne $leaf } {
      $iterm disconnect
      $iterm connect $root_net
    }
  }
  odb::dbInst_destroy $leaf
  odb::dbNet_destroy $leaf_net
}
set sinks 0
foreach iterm [$root_net getITerms] { if { [$iterm isInputSignal] } { incr sinks } }
puts "post_cts.tcl: removed [llength $leaves] leaf clock buffer(s); [[lindex $roots 0] getName]\
  ([[[lindex $roots 0] getMaster] getName]) drives $sinks clock pins"

# Repair that the CTS step skipped (SKIP_CTS_REPAIR_TIMING)
estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
