# Yosys script (yosys -c rtl/synth.tcl), run by `make ctrl` from the repository root.
# Synthesises rtl/sram_ctrl.sv to the kit's sky130_fd_sc_hd cells and writes the mapped netlist as JSON
# (read by rtl/spice_ports.py, which writes build/sram_ctrl.spice) and as Verilog (for a gate-level run).
# Mapping uses the typical Liberty; the SPICE of the mapped cells is what the macro simulates at every corner.
yosys -import
set lib $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
set out [expr {[info exists ::env(BUILD)] ? $::env(BUILD) : "build"}]

read_liberty -lib $lib
read_slang rtl/sram_ctrl.sv --top sram_ctrl
hierarchy -check -top sram_ctrl
synth -top sram_ctrl -flatten
# Flip-flops first, then the gates around them.
# Not used: the low-power isolation and probe cells (lpflow_*, probe_*), which Yosys would otherwise pick
# for a gate as plain as ME & !WE.
set dont_use {-dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe_*}
dfflibmap {*}$dont_use -liberty $lib
abc {*}$dont_use -liberty $lib
# One clock buffer between the pin CLK and the 22 flip-flop clocks: the macro's CLK pin sees one cell input,
# and the clock-to-output delay measured from the pin includes this stand-in for the clock tree.
# The cell models were dropped by hierarchy -top: read them again, and mark the flip-flop clocks as sinks.
read_liberty -lib $lib
setattr -set clkbuf_sink 1 =sky130_fd_sc_hd__dl*/w:GATE
clkbufmap -buf sky130_fd_sc_hd__clkbuf_4 X:A
opt_clean -purge
hierarchy -check
check -assert
tee -o $out/sram_ctrl_stat.txt stat -liberty $lib
write_json $out/sram_ctrl_syn.json
write_verilog -noattr $out/sram_ctrl_syn.v
