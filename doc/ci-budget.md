# CI budget (design review R7, D11)

The limits are 200 CPU-minutes and 40 minutes on 8 cores (design review D11): a later machine may have 2
cores, where CI has 120 minutes. Both are missed (signoff/pending, ci_budget; attempts in
doc/attempts/ci_budget.md).

## The clean-clone run of 0845d3f

`.ci/run` on a clean clone with ../shared beside it, under `/usr/bin/time -v`, empty HOME, nothing else
running, 8 cores, 2026-12-26: 68.3 minutes of wall time, 472.8 CPU-minutes of user and system time, largest
process 2.43 GB, exit 0. SIGNOFF OPEN for sram16x16 (only active_power and write_stress fail, both in
signoff/pending), SIGNOFF PASS for sram_column, pytest 137 passed, every planted fault caught (kick_early by kick_t4,
logic_slip, reservoir_on_kick_model, column_open, reservoir_on_kick).

Per bench, from ngspice's rusage in each run's log (the elapsed seconds of each single-threaded run), from the
run folders' file times where a deck prints no rusage, or from the command's own CPU figure (model):

| bench | runs | each | sum (CPU-min) | line of the plan |
|---|---|---|---|---|
| march | 11 | 1715 to 1985 s | 336.0 | 11 min a run (121) |
| margins (file times) | 500 | 3.6 to 8.9 s | 45.3 | 4 s a sample (33) |
| nbl | 20 | 88.6 to 130.4 s | 37.7 | 1 min a run (20) |
| model (its cpu_s) | 5 | 170 to 280 s | 16.5 | 2.5 min a corner (12.5) |
| disturb | 1 | 975 s | 16.3 | 8 |
| saoffset | 150 | 1.4 to 2.7 s | 4.6 | |
| kick | 5 | 26.6 to 40.5 s | 2.8 | |
| fault kick_early (kick again) | 5 | 29.3 to 33.6 s | 2.6 | faults 18 in all |
| standby | 1 | 158 s | 2.6 | 2 |
| nblmodel (its cpu_s) | 5 | 10 to 12 s | 0.9 | |
| stress (file times) | 10 | 4.6 to 6.3 s | 0.9 | |
| the rest: set-up (Python environment, the stock flow, the layout), pytest, logic, flow, the other faults, the column's configuration | | | 6.6 | |

The same decks ran slower here than in the run of 2445f51 (march 1344 to 1556 s, nbl 49 to 103 s there):
the march's deck differs only in its progress lines, which leave its timepoints unchanged, so the machine was
about a quarter slower this time. Against the run of 2445f51 the faults fell from 22 to under 4 CPU-minutes
(kick_early reruns the kick bench's five runs, not nbl's twenty). The march is 2.8 times its line (336 against
121 CPU-minutes); nbl is 1.9, disturb 2.0, margins 1.4 and the model 1.3 times theirs.

## Where the time goes
- A whole-macro run (march, disturb, standby, energy) holds 3,358 MOSFETs and 18,008 equations, and takes
  2.4 GB: each kit MOSFET costs 0.78 MB (a deck of 1,000 nfet_01v8 alone takes 797 MB under signoff's
  start-up file), because the kit's device subcircuits carry model cards that depend on the instance, so
  ngspice keeps the model bins once per instance. The cause is the kit's, not the project's netlists.
- Device evaluation is most of a march's time (171 of 222 s of analysis in a 10-cycle window at tt; the
  matrix's factor and solve 26 s), about 4 Newton iterations a timepoint and about 18,500 timepoints a run.
- The march at tt, 1.8 V, 25 C with at most two other runs on the machine took 1742 s of analysis (issue 12);
  in the CI's run, eight at once, the marches took 1715 to 1985 s: the march's cost is its own, not the
  other runs' on the cores.
- The margins bench, one sample a run: about 0.9 s to load the models and the column's 130 devices, 1.0 s for
  each of the two butterfly sweeps (under ngspice's HSPICE compatibility each .dc point starts cold: 17 to 24
  Newton iterations a point here; a deck of the cell alone takes 7 a point with it and 3 without), 1.1 s for the flip ramp (726 timepoints) and 1.3 to
  1.5 s for each write transient (533 to 661 timepoints at 20 ps steps); looser tolerances (reltol 1e-4 and 1e-3)
  did not change the sweeps' iterations.

## The main job
`make march` on a fresh clone with an empty HOME (issue 12, commit 80f3537): 31.2 minutes of wall time, 1859 s
of user time, 2.41 GB; it shows the simulated time every 100 ns (`march: simulated 100 of 1386 ns`). The
issue's 12 minutes needed the cheaper march, which was not taken (doc/attempts/ci_budget.md). It then exited
2 because the march misses row active_power; the target now fails only when no figures come.
