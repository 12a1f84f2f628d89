# ---------------------------------------------------------------------------------------------------------
# sram_ctrl.sdc: pin to decoder timing of the input latches
# ---------------------------------------------------------------------------------------------------------
current_design sram_ctrl

# =========================================================================================================
# Datasheet and timing block figures (ns)
# =========================================================================================================
set period          20.0
set setup           2.0      ;# at the pins before CLK rises; least in 0.1 ns steps, ss_n40C_1v40 binds
set hold            1.0      ;# at the pins after CLK rises; least in 0.1 ns steps, ss_n40C_1v40 binds
set margin          0.15     ;# ordering T1

# Timing block latencies, measured on the nbl bench (ns from CLK at 50%): slow is ss 1.4 V -20 C, fast ff
# 1.98 V -20 C; OPEN's rise is the latest, after a write
set latency(slow,open_fall)   0.36   ;# CLK rise to OPEN fall
set latency(fast,open_fall)   0.12
set latency(slow,open_rise)   6.2    ;# CLK fall to OPEN rise, latest
set latency(fast,open_rise)   1.8
set latency(slow,wlen)        1.05   ;# CLK rise to WLEN 10%
set latency(fast,wlen)        0.33
set latency(slow,predecode)   0.50   ;# A_L to predecoded line settled
set latency(fast,predecode)   0.15

# One corner a session from flow/sta.tcl; the flow's own sessions hold both, so take the bounds there
if { [info exists ::env(SRAM_CTRL_CORNER)] } {
  set early $::env(SRAM_CTRL_CORNER)
  set late  $::env(SRAM_CTRL_CORNER)
} else {
  set early fast
  set late  slow
}

# =========================================================================================================
# Clocks
# =========================================================================================================
# CLK at the macro pin: virtual, since sram_ctrl has no CLK pin
create_clock -name clk -period $period -waveform [list 0 [expr {$period / 2}]]

# OPEN = !CK & (access ended): the generated clock of CLK, inverted and delayed by the timing block. Write
# it as a clock on the port with CLK's inverted waveform and the block's latencies, since
# create_generated_clock needs its master's pin inside this design
create_clock -name open -period $period -waveform [list [expr {$period / 2}] $period] [get_ports OPEN]
set_clock_latency -source -rise -early $latency($early,open_rise) [get_clocks open]
set_clock_latency -source -rise -late  $latency($late,open_rise)  [get_clocks open]
set_clock_latency -source -fall -early $latency($early,open_fall) [get_clocks open]
set_clock_latency -source -fall -late  $latency($late,open_fall)  [get_clocks open]

# =========================================================================================================
# Inputs
# =========================================================================================================
# Pins driven from a sky130_fd_sc_hd__buf_2 in the macro's benches; OPEN's driver is a stand-in
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

set inputs [get_ports {ME WE A[*] D[*]}]
set_input_delay -clock clk -max [expr {$period - $setup}] $inputs
set_input_delay -clock clk -min $hold                     $inputs

# =========================================================================================================
# Outputs
# =========================================================================================================
# Gate at about 1 fF/um of width plus wire
#   A_L0, A_L1   inverter and two low-predecoder NAND3 inputs, 9.8 fF; wire 4.5 fF
#   A_L2, A_L3   inverter and two high-predecoder NAND2 inputs, 4.6 fF; wire 4.5 fF
#   D_L          one column's write-driver input, 5.0 fF; wire 10.5 fF
#   RD           timing block request and SAE gates, 4.0 fF; wire 5.0 fF
#   WR           timing block KICK and WDE gates, 3.4 fF; wire 5.0 fF
set_load 0.0143 [get_ports {A_L[0] A_L[1]}]
set_load 0.0091 [get_ports {A_L[2] A_L[3]}]
set_load 0.0155 [get_ports {D_L[*]}]
set_load 0.0090 [get_ports RD]
set_load 0.0084 [get_ports WR]

# Settled by the next CLK rise plus CLK to WLEN, less T1's margin (and the predecoder's delay for A_L);
# a negative output delay moves the required time past the edge
set_output_delay -clock clk -max [expr {$margin + $latency($late,predecode) - $latency($early,wlen)}] \
  [get_ports {A_L[*]}]
set_output_delay -clock clk -max [expr {$margin - $latency($early,wlen)}] [get_ports {D_L[*] RD WR}]

# Outputs may move once OPEN has risen, after the access has ended
set_output_delay -clock clk -min 0.0 [get_ports {A_L[*] D_L[*] RD WR}]

# =========================================================================================================
# Derates
# =========================================================================================================
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late  1.05 -cell_delay
set_timing_derate -late  1.05 -net_delay
