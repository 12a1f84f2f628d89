# post_cts.tcl: the stock flow's POST_CTS_TCL for sram_ctrl (flow/config.mk), run at the end of its CTS step.
# One level of clock buffers. TritonCTS's H-tree splits any net of more than 15 sinks (its fixed leaf
# limit, which no option of clock_tree_synthesis sets), so for the 22 flip-flops it builds a root buffer
# and two leaf buffers: two buffer delays, where the macro's timing block (netlist/sram_timing.spice)
# replicates one clkbuf_4 driving 22 clock pins, and T1's margin pays for the second. Here the leaf
# buffers go: their sinks move to the root buffer's net (the root is a clkbuf_8, CTS_ARGS in
# config.mk), and the flow's setup and hold repair (skipped in the CTS step itself,
# SKIP_CTS_REPAIR_TIMING) runs on that tree, then the placement is legalised again.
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

estimate_parasitics -placement
repair_timing_helper
detailed_placement
check_placement -verbose
