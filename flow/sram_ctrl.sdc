# sram_ctrl.sdc: constraints of sram_ctrl (rtl/sram_ctrl.sv) for the stock OpenROAD flow and for
# flow/sta.tcl, which times the routed result at ss_n40C_1v40, ss_100C_1v40 and ff_n40C_1v95.
# Times in ns, loads in pF (the Liberty units). Read by ORFS at synthesis, floorplan and every later step;
# the clock is ideal until the tree is built and propagated after it (ORFS, flow/sta.tcl), so the output
# paths below count the clock tree from the pin CLK, as ordering T1 does.
current_design sram_ctrl

# 50 MHz: CLK rises at 0 and falls at 10 ns (architecture).
set period 20.0
create_clock -name clk -period $period -waveform {0 10} [get_ports CLK]

# Every input, CLK too, comes from a sky130_fd_sc_hd__buf_2 in the macro's benches (benches/gen_macro.py).
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]

# Inputs change 5 ns before CLK rises (gen_macro.py SETUP), that is 15 ns after the previous rising edge,
# and hold for 15 ns after it: the same 15 ns for the setup (-max) and the hold (-min) check.
set inputs [get_ports {ME WE A[*] D[*]}]
set_input_delay -clock clk -max 15.0 $inputs
set_input_delay -clock clk -min 15.0 $inputs

# Output loads: gate area at ~1 fF/um of gate width (W of NMOS plus PMOS of every gate the output drives)
# plus the wire at 0.15 fF/um (the figure of netlist/sram16x16.spice and the benches).
#   A_Q0, A_Q1: decoder inverter 0.42 + 0.84 um and two low-predecoder NAND3 inputs of 1.26 + 3.0 um
#               (netlist/sram_decoder.spice): 9.8 um, 9.8 fF; 30 um of wire, 4.5 fF            -> 14.3 fF
#   A_Q2, A_Q3: decoder inverter 1.26 um and two high-predecoder NAND2 inputs of 0.84 + 0.84 um: 4.6 fF;
#               30 um of wire, 4.5 fF                                                          ->  9.1 fF
#   D_Q[k]:     one column's write driver DIN (netlist/sram_wdrv.spice): inverter 0.42 + 0.84 um and the
#               GL NOR2's 1.5 + 0.42 um, 3.2 fF; about 130 um of met2 along the macro, 19.5 fF  -> 22.7 fF
#   RD:         sram_timing's request NAND2 (0.84 + 0.84 um) and the SAE gate's 1.5 + 0.84 um: 4.0 fF;
#               30 um of wire, 4.5 fF                                                          ->  8.5 fF
#   WR:         sram_timing's KICK and WDE NAND2 inputs, 2 x (0.84 + 0.84) um: 3.4 fF; 30 um, 4.5 fF ->  7.9 fF
set_load 0.0143 [get_ports {A_Q[0] A_Q[1]}]
set_load 0.0091 [get_ports {A_Q[2] A_Q[3]}]
set_load 0.0227 [get_ports {D_Q[*]}]
set_load 0.0085 [get_ports RD]
set_load 0.0079 [get_ports WR]

# Output required times from T1 (architecture: A_Q, D_Q, RD and WR settled before WLEN and WDE rise, with
# 150 ps), measured once in the nbl bench at ss, 1.4 V, -20 C on the Yosys netlist (one clkbuf_4 tree),
# times after CLK rising through 50% at the macro's pin:
#   WLEN rises through 10% at 2.464 ns at the earliest (a read), WDE at 2.671 ns (a write);
#   the decoder's nets that T1 also waits for settle (last 10% or 90% crossing) after A_Q's 50% crossing by
#   A_Q0/A_Q1 (inverter to A0B, A1B): 0.50 ns when A_Q rises, 0.69 ns when it falls;
#   A_Q2/A_Q3 (inverter, NAND2, inverter to PH): 0.84 ns when A_Q rises, 1.02 ns when it falls.
# Required time = the edge that opens the access - the decoder's delay - 150 ps:
#   A_Q0/1 rise 2.464 - 0.50 - 0.15 = 1.814, fall 2.464 - 0.69 - 0.15 = 1.624
#   A_Q2/3 rise 2.464 - 0.84 - 0.15 = 1.474, fall 2.464 - 1.02 - 0.15 = 1.294
#   RD, WR (into the timing block's gates): 2.464 - 0.15 = 2.314
#   D_Q (read by the write drivers once WDE rises): 2.671 - 0.15 = 2.521
# The check is against the next rising edge, so the output delay is the period less the required time.
# -rise and -fall name the edge of the output.
set_output_delay -clock clk -max -rise [expr {$period - 1.814}] [get_ports {A_Q[0] A_Q[1]}]
set_output_delay -clock clk -max -fall [expr {$period - 1.624}] [get_ports {A_Q[0] A_Q[1]}]
set_output_delay -clock clk -max -rise [expr {$period - 1.474}] [get_ports {A_Q[2] A_Q[3]}]
set_output_delay -clock clk -max -fall [expr {$period - 1.294}] [get_ports {A_Q[2] A_Q[3]}]
set_output_delay -clock clk -max [expr {$period - 2.314}] [get_ports {RD WR}]
set_output_delay -clock clk -max [expr {$period - 2.521}] [get_ports {D_Q[*]}]
# Hold side: the access ends in the low phase (T5: wordlines, WDE and SAE low within 5 ns of CLK falling,
# so 5 ns before the next rising edge), and the registers change the outputs only after that edge. -min 0
# asks that no output change before the rising edge reaches the pin CLK: 5 ns stricter than the access needs.
set_output_delay -clock clk -min 0.0 [get_ports {A_Q[*] D_Q[*] RD WR}]

# 5% on-chip variation, early and late, on cell and net delays (signoff help timing, sdc).
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -late 1.05 -net_delay
