* column: the negative-bitline depth of one sram_column alone (schematic, or the drawn column extracted)
* Two flipping writes to row 0: cycle 0 writes 0 over a stored 1 (BL driven), cycle 1 writes 1 back (BLB
* driven). Every control comes from a sky130_fd_sc_hd buffer fed by a PWL with 100 ps edges, timed as the
* macro's sram_timing orders them (T2, T4): PRE_B off, WDE up, the wordline, KICK 1.5 ns after the wordline
* starts (the replica wordline's kick is later than its 90% with margin at ss, 1.4 V), the wordline down,
* KICK released, WDE down, precharge on. Rows 1-15 are held low by kit inverters.
* Prints column.depth_mv for each write (the driven bitline's lowest voltage) and column.cell_ok (1 when
* the cell took both writes).
.param vdd=1.8
vdd vdd 0 {vdd}
.param t0=2n
* controls: PWL sources with 100 ps edges into kit buffers on the column's supply
vspre spre 0 pwl(0 0 2.00n 0 2.10n {vdd} 8.50n {vdd} 8.60n 0 12.00n 0 12.10n {vdd} 18.50n {vdd} 18.60n 0)
xbpre spre 0 0 vdd vdd pre_b sky130_fd_sc_hd__buf_4
vswde swde 0 pwl(0 0 2.50n 0 2.60n {vdd} 8.00n {vdd} 8.10n 0 12.50n 0 12.60n {vdd} 18.00n {vdd} 18.10n 0)
xbwde swde 0 0 vdd vdd wde sky130_fd_sc_hd__buf_2
vswl swl 0 pwl(0 0 3.00n 0 3.10n {vdd} 7.00n {vdd} 7.10n 0 13.00n 0 13.10n {vdd} 17.00n {vdd} 17.10n 0)
xbwl swl 0 0 vdd vdd wl0 sky130_fd_sc_hd__buf_4
vskick skick 0 pwl(0 0 4.50n 0 4.60n {vdd} 7.50n {vdd} 7.60n 0 14.50n 0 14.60n {vdd} 17.50n {vdd} 17.60n 0)
xbkick skick 0 0 vdd vdd kick sky130_fd_sc_hd__buf_2
vsdin sdin 0 pwl(0 0 10.00n 0 10.10n {vdd})
xbdin sdin 0 0 vdd vdd din sky130_fd_sc_hd__buf_2
* SAE stays low: no read here
xbsae vdd 0 0 vdd vdd sae sky130_fd_sc_hd__inv_2
* rows 1-15: wordlines held low by kit inverters
xw1  vdd 0 0 vdd vdd wl1  sky130_fd_sc_hd__inv_1
xw2  vdd 0 0 vdd vdd wl2  sky130_fd_sc_hd__inv_1
xw3  vdd 0 0 vdd vdd wl3  sky130_fd_sc_hd__inv_1
xw4  vdd 0 0 vdd vdd wl4  sky130_fd_sc_hd__inv_1
xw5  vdd 0 0 vdd vdd wl5  sky130_fd_sc_hd__inv_1
xw6  vdd 0 0 vdd vdd wl6  sky130_fd_sc_hd__inv_1
xw7  vdd 0 0 vdd vdd wl7  sky130_fd_sc_hd__inv_1
xw8  vdd 0 0 vdd vdd wl8  sky130_fd_sc_hd__inv_1
xw9  vdd 0 0 vdd vdd wl9  sky130_fd_sc_hd__inv_1
xw10 vdd 0 0 vdd vdd wl10 sky130_fd_sc_hd__inv_1
xw11 vdd 0 0 vdd vdd wl11 sky130_fd_sc_hd__inv_1
xw12 vdd 0 0 vdd vdd wl12 sky130_fd_sc_hd__inv_1
xw13 vdd 0 0 vdd vdd wl13 sky130_fd_sc_hd__inv_1
xw14 vdd 0 0 vdd vdd wl14 sky130_fd_sc_hd__inv_1
xw15 vdd 0 0 vdd vdd wl15 sky130_fd_sc_hd__inv_1
xdut wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b wde kick sae din q vdd 0 sram_column
* Q's load as in the macro: an inv_2 input
xlq q 0 0 vdd vdd ql sky130_fd_sc_hd__inv_2
* row 0 holds 1 (Q high), so that the first write flips it
.ic v(xdut.xc0.q)={vdd} v(xdut.xc0.qb)=0
.option method=gear
.tran 10p 21n 0 50p
.control
run
meas tran d0 min v(xdut.bl) from=2n to=10n
meas tran d1 min v(xdut.blb) from=12n to=20n
meas tran q_after0 find v(xdut.xc0.q) at=9.5n
meas tran q_after1 find v(xdut.xc0.q) at=19.5n
let depth0 = d0*1000
let depth1 = d1*1000
echo "depth_mv = $&depth0"
echo "depth_mv = $&depth1"
let vsup = vecmax(v(vdd))
let ok = (q_after0 lt 0.1*vsup) and (q_after1 gt 0.9*vsup)
echo "cell_ok = $&ok"
.endc
.end
