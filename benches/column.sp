* ------------------------------------------------------------------------------------------------------------
* column.sp: negative-bitline depth of each write polarity
* ------------------------------------------------------------------------------------------------------------
.param vdd=1.8
vdd vdd 0 {vdd}
vb  vb  0 {vdd}
* column supply through an ammeter: its charge over a write gives the energy
vcol vdd vcolumn 0

* ---- controls ----------------------------------------------------------------------------------------------
* PWLs with 100 ps edges into kit buffers, in sram_timing's order: PRE_B off, WDE, wordline, KICK, wordline
* down, KICK released, WDE down, precharge on
vspre  spre  0 pwl(0 0 2.00n 0 2.10n {vdd} 8.50n {vdd} 8.60n 0 12.00n 0 12.10n {vdd} 18.50n {vdd} 18.60n 0)
xbpre  spre  0 0 vb vb pre_b sky130_fd_sc_hd__buf_4
vswde  swde  0 pwl(0 0 2.50n 0 2.60n {vdd} 8.00n {vdd} 8.10n 0 12.50n 0 12.60n {vdd} 18.00n {vdd} 18.10n 0)
xbwde  swde  0 0 vb vb wde sky130_fd_sc_hd__buf_2
vswl   swl   0 pwl(0 0 3.00n 0 3.10n {vdd} 7.00n {vdd} 7.10n 0 13.00n 0 13.10n {vdd} 17.00n {vdd} 17.10n 0)
xbwl   swl   0 0 vb vb wl0 sky130_fd_sc_hd__buf_4
* KICK arrives already delayed, as sram_timing sends it: 1.0 ns after the wordline's PWL, past the wordline's
* 90% and the driven bitline at 1% of VDD by 0.55 ns at the slowest point (ss, 1.4 V, -20 C)
vskick skick 0 pwl(0 0 4.00n 0 4.10n {vdd} 7.50n {vdd} 7.60n 0 14.00n 0 14.10n {vdd} 17.50n {vdd} 17.60n 0)
xbkick skick 0 0 vb vb kick sky130_fd_sc_hd__buf_2
* cycle 0 writes 0 over the stored 1 (BL driven), cycle 1 writes 1 back (BLB driven)
vsdin  sdin  0 pwl(0 0 10.00n 0 10.10n {vdd})
xbdin  sdin  0 0 vb vb din sky130_fd_sc_hd__buf_2
* SAE stays low: no read here
xbsae vb 0 0 vb vb sae sky130_fd_sc_hd__inv_2
* rows 1-15 held low
xw1  vb 0 0 vb vb wl1  sky130_fd_sc_hd__inv_1
xw2  vb 0 0 vb vb wl2  sky130_fd_sc_hd__inv_1
xw3  vb 0 0 vb vb wl3  sky130_fd_sc_hd__inv_1
xw4  vb 0 0 vb vb wl4  sky130_fd_sc_hd__inv_1
xw5  vb 0 0 vb vb wl5  sky130_fd_sc_hd__inv_1
xw6  vb 0 0 vb vb wl6  sky130_fd_sc_hd__inv_1
xw7  vb 0 0 vb vb wl7  sky130_fd_sc_hd__inv_1
xw8  vb 0 0 vb vb wl8  sky130_fd_sc_hd__inv_1
xw9  vb 0 0 vb vb wl9  sky130_fd_sc_hd__inv_1
xw10 vb 0 0 vb vb wl10 sky130_fd_sc_hd__inv_1
xw11 vb 0 0 vb vb wl11 sky130_fd_sc_hd__inv_1
xw12 vb 0 0 vb vb wl12 sky130_fd_sc_hd__inv_1
xw13 vb 0 0 vb vb wl13 sky130_fd_sc_hd__inv_1
xw14 vb 0 0 vb vb wl14 sky130_fd_sc_hd__inv_1
xw15 vb 0 0 vb vb wl15 sky130_fd_sc_hd__inv_1

* ---- column ------------------------------------------------------------------------------------------------
xdut wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 pre_b wde kick sae din q vcolumn 0 sram_column
* Q's load as in the macro: an inv_2 input
xlq q 0 0 vb vb ql sky130_fd_sc_hd__inv_2
* row 0 holds 1 (Q high), so that the first write flips it
.ic v(xdut.xc0.q)={vdd} v(xdut.xc0.qb)=0

.option method=gear
* step 5 ps at most: the kick edge lasts 30 to 60 ps
.tran 2p 22n 0 5p
.save v(wl0) v(kick) v(xdut.bl) v(xdut.blb) v(xdut.xc0.q) v(xdut.xwd.fg) v(xdut.xwd.kickb) v(vdd) i(vcol)

.control
run
let vsup = vecmax(v(vdd))
let th_high = 0.9*vsup
let th_mid  = 0.5*vsup
let th_low  = 0.1*vsup
let th_bit  = 0.01*vsup

* ---- depth of each polarity, and the lower of the two for the locked row -----------------------------------
meas tran d_bl  min v(xdut.bl)  from=2n  to=10n
meas tran d_blb min v(xdut.blb) from=12n to=20n
let depth_bl  = d_bl*1000
let depth_blb = d_blb*1000
let depth = depth_bl*(depth_bl le depth_blb) + depth_blb*(depth_bl gt depth_blb)
echo "depth_bl_mv = $&depth_bl"
echo "depth_blb_mv = $&depth_blb"
echo "depth_mv = $&depth"
let split = depth_blb - depth_bl
echo "depth_split_mv = $&split"

* ---- cell took both writes ---------------------------------------------------------------------------------
meas tran q_after0 find v(xdut.xc0.q) at=9.5n
meas tran q_after1 find v(xdut.xc0.q) at=19.5n
let ok = (q_after0 lt th_low) and (q_after1 gt th_high)
echo "cell_ok = $&ok"

* ---- KICK against the wordline's 90% and the driven bitline at 1% of VDD -----------------------------------
meas tran t_wl0   when v(wl0)=$&th_high       rise=1
meas tran t_bl0   when v(xdut.bl)=$&th_bit    fall=1
meas tran t_kick0 when v(kick)=$&th_mid       rise=1
meas tran t_wl1   when v(wl0)=$&th_high       rise=2
meas tran t_blb1  when v(xdut.blb)=$&th_bit   fall=1
meas tran t_kick1 when v(kick)=$&th_mid       rise=2
let ready0 = t_wl0*(t_wl0 ge t_bl0) + t_bl0*(t_wl0 lt t_bl0)
let ready1 = t_wl1*(t_wl1 ge t_blb1) + t_blb1*(t_wl1 lt t_blb1)
let margin0 = (t_kick0 - ready0)*1e9
let margin1 = (t_kick1 - ready1)*1e9
let margin = margin0*(margin0 le margin1) + margin1*(margin0 gt margin1)
echo "kick_margin_ns = $&margin"

* ---- kick edge: KICKB's fall, 10-90%, and the footer gate before it ----------------------------------------
meas tran t_k90 when v(xdut.xwd.kickb)=$&th_high fall=1
meas tran t_k10 when v(xdut.xwd.kickb)=$&th_low  fall=1
let edge = (t_k10 - t_k90)*1e12
echo "kick_edge_ps = $&edge"
* the footer is off (FG below 50%) before KICKB starts to fall
meas tran t_fg50 when v(xdut.xwd.fg)=$&th_mid fall=1
let lead = (t_k90 - t_fg50)*1e12
echo "footer_lead_ps = $&lead"
* release: KICK's fall to the footer gate back at 50%
meas tran t_release when v(kick)=$&th_mid fall=1
meas tran t_fg_back when v(xdut.xwd.fg)=$&th_mid rise=1
let release = (t_fg_back - t_release)*1e12
echo "footer_release_ps = $&release"

* ---- energy a write: the column's supply charge times VDD, mean of the two writes --------------------------
meas tran q_write0 integ i(vcol) from=2n  to=12n
meas tran q_write1 integ i(vcol) from=12n to=22n
let energy = (q_write0 + q_write1)/2*vsup*1e12
echo "energy_pj = $&energy"
.endc
.end
