# ci_budget: CI within 200 CPU-minutes and 40 minutes on 8 cores (design review D11)

Item ci_budget of signoff/pending. The march is 11 runs of a whole-macro deck (rows march_corners,
march_typical, read_access, active_power share them) and takes two thirds of the CI; the architecture's
line is 11 CPU-minutes a run. A cheaper step is taken only where the march agrees within 10 ps on t_access
and within the same bits at every point of its rows (architecture, Benches; doc/failures.md, item 37). No
limit, corner, sample count or cycle count is cut.

## Where a march's time goes
- One whole-macro run holds 3,358 MOSFETs (16 extracted columns of 148, the decoder 160, the timing block 194,
  the routed logic 434, the bench's input buffers and output loads 202) and 18,008 equations.
- Each kit MOSFET costs 0.78 MB: a deck of 1,000 nfet_01v8 instances alone takes 797 MB (100: 97 MB) under
  signoff's start-up file. The kit's devices are subcircuits whose model cards depend on the instance (the
  drain resistance on nf and w), so ngspice keeps a copy of the model bins for each instance; 3,358 of them
  are the 2.4 GB. The cause is the kit's model structure, not the project's netlists.
- ngspice's rusage of a 186 ns window of the march at tt (10 cycles): 2,635 timepoints, 10,693 Newton
  iterations (4.1 a timepoint, 19% of timepoints rejected), 222 s of analysis: device loading 171 s, the
  matrix factor 22 s, solve 4 s. Device evaluation, which reads each instance's own model from memory,
  sets the cost; eight runs at once share the memory bus, and the same window took 320 to 349 s with twelve
  processes on the eight cores.
- Timepoints gather at the edges: 33 a cycle in the nanosecond after CLK rises, 32 after it falls, 28 where
  the inputs change; the quiet rest of a cycle runs at the 0.2 ns largest step.

## Attempt 1: trapezoidal integration, looser reltol and trtol (commit b56c448, before issue 12)
Trap: 36% fewer timepoints, t_access +9.7 ps at ss, 1.4 V, -20 C but +138 ps at ss, 1.4 V, 85 C (failures,
item 37). reltol 2e-3 and trtol 14: 28% fewer timepoints, t_access +167 ps at ss, -20 C. None taken.

## Attempt 2: device bypass, vntol and a larger step (issue 12)
Short windows (the 186 ns window above, `signoff sim` at tt and at ss, 1.4 V, -20 C, in a scratch copy):

| options (all with klu, gear unless named) | timepoints, tt | analysis, tt | t_access, tt | t_access, ss -20 C |
|---|---|---|---|---|
| as committed (largest step 0.2 ns) | 2,635 | 222 s | 1.5533 ns | 3.8021 ns |
| largest step 1 ns | 2,178 | 214 s | +0.7 ps | |
| trap | 1,985 | 188 s | +6.4 ps | |
| bypass | 2,648 | 191 s | -4.7 ps (single reads up to 22 ps) | |
| bypass, step 1 ns | 2,169 | 179 s | -4.2 ps | +3.1 ps |
| trap, bypass, step 1 ns | 1,512 | 139 s | +3.8 ps | +31.6 ps |
| bypass, vntol 10 uV, step 1 ns | 2,162 | 166 s | -2.4 ps | -4.1 ps |
| bypass, vntol 100 uV, step 1 ns | 2,167 | 176 s | +2.5 ps | +0.7 ps |
| abstol 0.1 nA, vntol 10 uV | 2,637 | 271 s | +2.0 ps | |

The best of them (bypass, vntol 10 uV, step 1 ns) then ran the whole march at four points against the march
as committed: 1300 to 1430 s of analysis against 1713 to 1824 s (-24%), 512 bits at each, and t_access
+0.7 ps at fs, 1.4 V, 85 C, +2.9 ps at ss, 1.4 V, -20 C, -1.3 ps at tt, 1.8 V, but -12.5 ps at ss, 1.4 V,
85 C, where the first read of the march came 98 ps early (a settled device bypassed through a long quiet
stretch). Not taken: the march stays on gear with its 0.2 ns step.

## Attempt 3: a larger charge tolerance (issue 12)
chgtol 1e-13, 3e-14 and 2e-14 C (with bypass, step 1 ns) cut the window's timepoints to 860, 1,372 and
1,687 and its analysis to 103, 146 and 168 s, but moved t_access at ss, 1.4 V, -20 C by +280, +127 and
+71 ps. Not taken.

## What was taken
- kick_early reruns a short bench of its own (benches/kick.sp: two flipping writes on the nbl bench's
  blocks, row kick_t4 at each corner's own point) instead of nbl's 20 runs.
- The model bench's sense-amplifier deck takes 7 halvings and a 50 ps largest step (its offsets agree within
  one 2.3 mV step of 10 ps steps).
- The march prints its simulated time every 100 ns (ngspice's stop and resume: the same timepoints and
  iterations as without them, checked on the window above).

## Analysis
A march is about 18,500 timepoints of about 4 Newton iterations over 3,358 kit devices whose evaluation is
bound by memory. Every cheaper step tried moves some read by more than 10 ps at some point. In the clean-clone
CI run of 0845d3f the eleven runs took 1715 to 1985 s each, 336 CPU-minutes (doc/ci-budget.md). Under the 200
CPU-minutes with everything else, the march would need about 9 CPU-minutes a run: under a third of what it
takes, and under half of what any step tried gives. What is left is the bench's structure (fewer devices
simulated at once, or lighter models for the columns that an access does not address), which the
specification's whole circuit on transistors and the extracted column rule out for these rows.
