# sta.tcl: OpenSTA (in OpenROAD) on the routed sram_ctrl at one Liberty corner, run by flow/run_flow.sh
# as `openroad -no_init -exit flow/sta.tcl` with the environment below. The SDC is the project's
# (flow/sram_ctrl.sdc, with its 5% derates), the parasitics those that the flow extracted from the routed
# layout (OpenRCX, 6_final.spef), the clock propagated through the built tree.
#   STA_ODB      the routed design (6_final.odb)
#   STA_SPEF     its parasitics (6_final.spef)
#   STA_SDC      flow/sram_ctrl.sdc
#   STA_LIB      the corner's Liberty
#   STA_OUT      the report file to write
# The last lines of the report are "setup_slack_ns X", "hold_slack_ns Y" and "unconstrained N":
# run_flow.sh reads them and fails when one is missing.
foreach v {STA_ODB STA_SPEF STA_SDC STA_LIB STA_OUT} {
  if { ![info exists ::env($v)] } { puts stderr "sta.tcl: $v is not set"; exit 2 }
}
read_liberty $::env(STA_LIB)
read_db $::env(STA_ODB)
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(STA_SPEF)

set rpt $::env(STA_OUT)
set out [open $rpt w]
puts $out "# corner Liberty: $::env(STA_LIB)"
close $out
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded \
  -fields {slew cap input_pins} -digits 3 >> $rpt
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded \
  -fields {slew cap input_pins} -digits 3 >> $rpt
report_clock_latency -digits 3 >> $rpt
set out [open $rpt a]
proc put { text } { puts $::out $text }
# every output's arrival, worst edge, against its required time (ns)
foreach dir {max min} {
  put "# $dir paths to each output"
  foreach port [get_ports {A_Q[*] D_Q[*] RD WR}] {
    set path [lindex [find_timing_paths -to $port -path_delay $dir] 0]
    if { $path eq "" } { put "[get_full_name $port] unconstrained"; continue }
    put [format "%-8s arrival %7.3f required %7.3f slack %7.3f" [get_full_name $port] \
           [expr {[$path data_arrival_time] * 1e9}] [expr {[$path data_required_time] * 1e9}] \
           [expr {[$path slack] * 1e9}]]
  }
}
# unconstrained endpoints (a path that no constraint covers passes silently otherwise)
set unconstrained 0
foreach dir {max min} {
  foreach pin [get_pins -hierarchical */D] {
    set paths [find_timing_paths -to $pin -path_delay $dir]
    if { [llength $paths] == 0 } { incr unconstrained }
  }
}
put "setup_slack_ns [format %.4f [worst_slack -max]]"
put "hold_slack_ns [format %.4f [worst_slack -min]]"
put "unconstrained $unconstrained"
close $out
