* ------------------------------------------------------------------------------------------------------------
* column_loads.sp: charge each control port of one column draws
* ------------------------------------------------------------------------------------------------------------
* A port's load is its source's charge over 1 ns after a 100 ps step to VDD, over VDD, one port at a time;
* the nbl bench's stand-in columns carry these loads.
.param vdd=1.8
vdd vdd 0 {vdd}
vpre_b pre_b 0 pwl(0 0 2.0n 0 2.1n {vdd})
vwl0   wl0   0 pwl(0 0 4.0n 0 4.1n {vdd})
vwde   wde   0 pwl(0 0 6.0n 0 6.1n {vdd})
vdin   din   0 pwl(0 0 8.0n 0 8.1n {vdd})
vkick  kick  0 pwl(0 0 10.0n 0 10.1n {vdd})
vsae   sae   0 pwl(0 0 12.0n 0 12.1n {vdd})
xw1  0 0 0 vdd vdd wl1  sky130_fd_sc_hd__buf_1
xw2  0 0 0 vdd vdd wl2  sky130_fd_sc_hd__buf_1
xw3  0 0 0 vdd vdd wl3  sky130_fd_sc_hd__buf_1
xw4  0 0 0 vdd vdd wl4  sky130_fd_sc_hd__buf_1
xw5  0 0 0 vdd vdd wl5  sky130_fd_sc_hd__buf_1
xw6  0 0 0 vdd vdd wl6  sky130_fd_sc_hd__buf_1
xw7  0 0 0 vdd vdd wl7  sky130_fd_sc_hd__buf_1
xw8  0 0 0 vdd vdd wl8  sky130_fd_sc_hd__buf_1
xw9  0 0 0 vdd vdd wl9  sky130_fd_sc_hd__buf_1
xw10 0 0 0 vdd vdd wl10 sky130_fd_sc_hd__buf_1
xw11 0 0 0 vdd vdd wl11 sky130_fd_sc_hd__buf_1
xw12 0 0 0 vdd vdd wl12 sky130_fd_sc_hd__buf_1
xw13 0 0 0 vdd vdd wl13 sky130_fd_sc_hd__buf_1
xw14 0 0 0 vdd vdd wl14 sky130_fd_sc_hd__buf_1
xw15 0 0 0 vdd vdd wl15 sky130_fd_sc_hd__buf_1
xdut wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b wde kick sae din q vdd 0 sram_column
xlq q 0 0 vdd vdd ql sky130_fd_sc_hd__inv_2
.option method=gear
.tran 10p 14n 0 50p
.control
run
meas tran qpre  integ i(vpre_b) from=2n  to=3n
meas tran qwl   integ i(vwl0)   from=4n  to=5n
meas tran qwde  integ i(vwde)   from=6n  to=7n
meas tran qdin  integ i(vdin)   from=8n  to=9n
meas tran qkick integ i(vkick)  from=10n to=11n
meas tran qsae  integ i(vsae)   from=12n to=13n
let vsup = vecmax(v(vdd))
let c_pre_b = -qpre/vsup*1e15
let c_wl = -qwl/vsup*1e15
let c_wde = -qwde/vsup*1e15
let c_din = -qdin/vsup*1e15
let c_kick = -qkick/vsup*1e15
let c_sae = -qsae/vsup*1e15
echo "pre_b_ff = $&c_pre_b"
echo "wl_ff = $&c_wl"
echo "wde_ff = $&c_wde"
echo "din_ff = $&c_din"
echo "kick_ff = $&c_kick"
echo "sae_ff = $&c_sae"
.endc
.end
