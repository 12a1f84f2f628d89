# ---------------------------------------------------------------------------------------------------------
# sta.tcl: OpenSTA on the routed sram_ctrl, one Liberty corner
# ---------------------------------------------------------------------------------------------------------
foreach v {STA_ODB STA_SPEF STA_SDC STA_LIB STA_OUT SRAM_CTRL_CORNER} {
  if { ![info exists ::env($v)] } { puts stderr "sta.tcl: $v is not set"; exit 2 }
}

read_liberty $::env(STA_LIB)
read_db      $::env(STA_ODB)
read_sdc     $::env(STA_SDC)
set_propagated_clock [get_clocks open]
read_spef    $::env(STA_SPEF)

set rpt $::env(STA_OUT)
set out [open $rpt w]
puts $out "# corner Liberty: $::env(STA_LIB), timing block latencies: $::env(SRAM_CTRL_CORNER)"
close $out

report_checks -path_delay max -group_path_count 3 -format full_clock_expanded \
  -fields {slew cap input_pins} -digits 3 >> $rpt
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded \
  -fields {slew cap input_pins} -digits 3 >> $rpt
report_clock_latency -digits 3 >> $rpt

set out [open $rpt a]
proc put { text } { puts $::out $text }

# =========================================================================================================
# Pin to output
# =========================================================================================================
set setup_slack 1e30
foreach dir {max min} {
  put "# $dir paths to each output"
  foreach port [get_ports {A_L[*] D_L[*] RD WR}] {
    set path [lindex [find_timing_paths -to $port -path_delay $dir] 0]
    if { $path eq "" } { put "[get_full_name $port] unconstrained"; continue }
    set slack [expr {[$path slack] * 1e9}]
    if { $dir eq "max" && $slack < $setup_slack } { set setup_slack $slack }
    put [format "%-8s arrival %7.3f required %7.3f slack %7.3f" [get_full_name $port] \
           [expr {[$path data_arrival_time] * 1e9}] [expr {[$path data_required_time] * 1e9}] $slack]
  }
}

# =========================================================================================================
# Latch inputs
# =========================================================================================================
# A latch input that borrows reports zero slack, and its path goes on to the output above: count only a
# negative one, where the borrow exceeds the latch's limit
set unconstrained 0
put "# max paths to each latch input"
foreach pin [get_pins -hierarchical */D] {
  foreach dir {max min} {
    set path [lindex [find_timing_paths -to $pin -path_delay $dir] 0]
    if { $path eq "" } { incr unconstrained; continue }
    set slack [expr {[$path slack] * 1e9}]
    if { $dir eq "max" } {
      put [format "%-12s arrival %7.3f slack %7.3f" [get_full_name $pin] [expr {[$path data_arrival_time] * 1e9}] $slack]
      if { $slack < 0 && $slack < $setup_slack } { set setup_slack $slack }
    }
  }
}

put "setup_slack_ns [format %.4f $setup_slack]"
put "hold_slack_ns [format %.4f [worst_slack -min]]"
put "unconstrained $unconstrained"
close $out
