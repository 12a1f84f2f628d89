# ------------------------------------------------------------------------------------------------------------
# synth.tcl: Yosys's own mapping of sram_ctrl to kit cells
# ------------------------------------------------------------------------------------------------------------
# For the gate-level logic benches (make logic-gates); the macro simulates the routed netlist instead.
yosys -import
set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out [expr {[info exists ::env(BUILD)] ? $::env(BUILD) : "build"}]

read_liberty -lib $lib
read_slang rtl/sram_ctrl.sv --top sram_ctrl
hierarchy -check -top sram_ctrl
synth -top sram_ctrl -flatten
# Latches first, then the gates around them; not the isolation and probe cells (lpflow_*, probe_*), which
# Yosys would otherwise pick for a gate as plain as ME & !WE
set dont_use {-dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe_*}
dfflibmap {*}$dont_use -liberty $lib
abc {*}$dont_use -liberty $lib
# One clock buffer between OPEN and the 22 latch enables, a stand-in for the routed flow's tree.
# hierarchy -top dropped the cell models: read them again, and mark the latch enables as sinks.
read_liberty -lib $lib
setattr -set clkbuf_sink 1 =sky130_fd_sc_hd__dl*/w:GATE
clkbufmap -buf sky130_fd_sc_hd__clkbuf_4 X:A
opt_clean -purge
hierarchy -check
check -assert
tee -o $out/sram_ctrl_stat.txt stat -liberty $lib
write_json $out/sram_ctrl_syn.json
write_verilog -noattr $out/sram_ctrl_syn.v
