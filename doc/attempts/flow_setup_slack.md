# flow_setup_slack: worst setup slack of the routed logic >= 0 ns at the slow and fast Liberty corners, 5% derate

The locked row judges flow.setup_slack_ns, which flow/run_flow.sh prints: OpenSTA (flow/sta.tcl) on the
routed sram_ctrl with the flow's extracted parasitics, at ss_n40C_1v40, ss_100C_1v40 and ff_n40C_1v95, with
the constraints of flow/sram_ctrl.sdc. Its output required times come from ordering T1, measured in SPICE
(nbl bench, ss, 1.4 V, -20 C): A_Q2 and A_Q3 falling must reach the pin by 1.294 ns after CLK.

## Attempt 1: the stock flow's own clock tree and port buffers (not kept)
flow/run_flow.sh with ORFS's defaults for the tree and the ports. The tree builder split the 22 clock pins
into a clkbuf_4 root and two leaves with a dummy load (1.05 ns to the clock pins at ss_n40C_1v40), and
buffer_ports put a buffer after every flip-flop (0.4 ns on T1's path). The slack of this attempt was not
recorded as a figure; both additions lie on every output path (failures, items 32 and 33).

## Attempt 2 (committed): one clock-buffer level, no port buffers, sized flip-flops: -0.80 ns
`flow/run_flow.sh build/flow` (run by `make ctrl`): CTS builds a clkbuf_8 and flow/post_cts.tcl moves every
sink onto it; DONT_BUFFER_PORTS = 1; repair sizes the flip-flops (21 dfxtp_2, one dfxtp_4). Routing DRC 0,
antenna 0, KLayout DRC 0. Setup slack -0.8025 ns at ss_n40C_1v40, -0.2818 ns at ss_100C_1v40, +0.896 ns at
ff_n40C_1v95; hold slack +0.3485 ns (ff_n40C_1v95). The worst path is CLK to A_Q2/A_Q3 falling.

## Analysis
The kit's ss Liberty is far slower than its ss SPICE models at the same supply and temperature: on the
Yosys netlist, CLK to A_Q2 rising is 2.26 ns in OpenSTA at ss_n40C_1v40 (no wires) and 1.30 ns in the nbl
bench at ss, 1.4 V, -40 C (SPICE, the same cells); the Yosys netlist itself gives -0.79 ns in the same STA.
The required times, taken from the timing block in SPICE, leave no sizing of the registers that meets them
in the Liberty. The macro's own ordering T1, simulated on transistors with the routed netlist, holds:
t1_slack_ns 0.53 ns at ss, 1.4 V, -20 C and 0.17 ns at ff, 1.98 V, -20 C (nbl bench; row t1_registers).
Next step, shared with read_access: register the predecoded address, so that the flip-flops drive the row
NAND gates directly and the predecoder's 0.84 to 1.02 ns leaves A_Q's required time (which then becomes
WLEN's 2.46 ns less 150 ps, like RD and WR's).

## Attempt 3 (revision 2, issue 11): 0.53 ns; met
sram_ctrl is now 22 latches open while OPEN is high. flow/sram_ctrl.sdc times each pin, with the datasheet's
setup (2.0 ns) as its input delay, through its latch to the decoder and write drivers, against the next CLK
edge plus the timing block's CLK-to-WLEN (measured on the nbl bench) less the 150 ps and the predecoder;
OPEN is a clock on its pin with the timing block's latencies; hold (1.0 ns) is checked against OPEN's fall.
Run: `flow/run_flow.sh build/flow_check` on commit 2968c65's SDC: violations 0, setup slack 0.5302 ns
(ss_n40C_1v40), 1.1148 ns (ss_100C_1v40), 1.7505 ns (ff_n40C_1v95); hold slack 0.0088 ns (ss_n40C_1v40),
0.2077 ns, 0.7512 ns. Status: met; the row leaves the pending list.
