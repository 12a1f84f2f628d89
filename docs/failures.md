# Design failures

What failed on the way, its cause and its fix; one short note each, newest last.

1. **Every MOSFET line gave "can't find model".** Cause: in the kit's combined model library the devices
   are subcircuits (`.subckt sky130_fd_pr__nfet_01v8 d g s b`), so an `M` line finds no model. Fix: every
   device line is an `X` instance (`xmpg ... sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ...`, sizes in um).
2. **Register clock-to-output at ss, 1.4 V, -20 C is 1.24 ns, over the plan's 0.8 ns.** Cause: the kit's
   fastest flip-flop alone takes 0.93 ns there (dfxtp_1 in the ss_n40C_1v40 Liberty: no sky130_fd_sc_hd
   flip-flop is under 1.13 ns even unloaded), plus 0.32 ns of clock buffer. Fix: none in the logic; the
   registers' share of read access is taken as 1.3 ns (the sum stays under 5 ns), and the timing block's
   delayed clock CKD is made long enough for T1 at ss (see the march's t1_slack_ns).
3. **Yosys mapped ME & !WE to lpflow_isobufsrc_1**, a low-power isolation cell. Fix: `-dont_use lpflow_*
   probe_*` on dfflibmap and abc (rtl/synth.tcl).
4. **clkbufmap inserted no clock buffer.** Cause: `hierarchy -top` dropped the Liberty cell models and
   the blackbox selection needed `=`. Fix: read the Liberty again and mark the flip-flops' clock pins
   with clkbuf_sink (rtl/synth.tcl).
5. **The reset bench's unknown-output check fired only once.** Cause: in Icarus 13, `$isunknown` of a
   concatenation returned its first result on later calls. Fix: `(^v) === 1'bx`, with a comment.
6. **The first timing block left the low phase too long.** Cause: the delayed clock (four long-channel
   delay stages) and the replica's delayed copy were long, so at tt, 1.8 V precharge came on 1.8 ns after
   CLK fell and SAE rose 1.4 ns after the wordline. Fix: two delay stages for CKD and SAED, one short one
   for RWLD (checked at tt first; the march prints T1 to T5 at every corner).
