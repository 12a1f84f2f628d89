# CI budget (design review R7)

One whole sign-off run, `signoff run signoff/sram16x16.toml` in the working tree on this machine (8 cores),
2026-12-25: 35 minutes of wall time and 227 CPU-minutes of user time (`time`), against the 3.5 CPU-hours (210
CPU-minutes) of R7; the CI run on a clean clone (`.ci/run`, set-up included) took 34 minutes and 229
CPU-minutes. Both include the three planted faults (the faults check alone: 227 s of wall time).

Per bench, from ngspice's `rusage all` in each run's log (elapsed seconds of each single-threaded run; the
~4 s of model loading before the analysis is not in these figures) and the timepoints of its transients:

| bench | runs | each (min) | sum (min) | timepoints (sum) | note |
|---|---|---|---|---|---|
| march | 11 | up to 16.6 | 171.6 | 180,279 | gear, default reltol, steps of at most 0.2 ns (failures, item 18); over the plan's 10 minutes a run |
| margins | 500 | about 0.06 (helper's hand runs: 3.5 to 4.2 s CPU) | about 30 by difference | - | its deck prints no rusage |
| nbl | 20 | up to 0.55 | 8.2 | 34,085 | plus 20 more for each of the faults kick_early and boost_half |
| saoffset | 150 | 0.03 | 3.2 | 62,100 | ten transients a run (bisection) |
| disturb | 1 | 5.3 | 5.3 | 6,061 | |
| standby | 1 | 2.0 | 2.0 | 1,126 | |
| logic | 1 | < 0.1 | < 0.1 | - | Icarus |

Findings: the march (15 to 17 CPU-minutes a run) and the total (227 CPU-minutes) are over the plan's budget;
both stand in signoff/pending (ci_budget). The march's cycle count is not cut. A coarser step was tried and
dropped: it converged to a false state (failures, item 18). A cheaper step that still agrees with a fine-step
run within 10 ps on t_access has not been shown; the fine-step reference run (20 ps steps) was not completed.
