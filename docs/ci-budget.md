# CI budget (design review R7)

The clean-clone CI run of this issue's last commit (`.ci/run`, set-up included, 8 cores, 2026-12-25): 57.9
minutes of wall time and 386 CPU-minutes of user time (`time`), against the issue's 60 minutes and R7's 3.5
CPU-hours (210 CPU-minutes). Verdicts: SIGNOFF OPEN for sram16x16 (every miss in signoff/pending), SIGNOFF
PASS for sram_column. The run before it (the same design but for the margins bench's flip search and the
decks' 12 digits) took 62.8 minutes and 412 CPU-minutes, with the reservoir_on_kick fault rerunning 20 nbl
runs; it reruns the column's 12-run bench now.

Per bench, from ngspice's `rusage all` in each run's log (elapsed seconds of each single-threaded run, on a
machine running eight at once; the models' ~4 s of loading is not in them) or, for the decks that print no
rusage (margins, stress), from the run folder's file times (model loading included):

| bench | runs | each | sum (min) | note |
|---|---|---|---|---|
| march | 11 | 17 to 21 min | 203.1 | 16 extracted columns, gear, steps of at most 0.2 ns; two waves on 8 cores set the wall time |
| margins | 500 | 17 s on average | 142.6 (wall, by file times) | the butterfly's 2 x 134 cold operating points take most of it; the flip ramp about 1 s |
| nbl | 20 | 40 to 56 s | 14.4 | plus 20 more (12.3 min) for the kick_early fault |
| disturb | 1 | 9.1 min | 9.1 | 40 cycles: reads alternate with row 0 (design review C4) |
| saoffset | 150 | 1 s | 2.7 | ten transients a run |
| standby | 1 | 1.9 min | 1.9 | |
| stress | 10 | 4 s | 0.7 (wall) | |
| logic | 1 | < 0.1 min | < 0.1 | Icarus |
| sram_column | 12 + DRC, LVS, extraction | 5 s | about 2 | plus its two faults (LVS of column_open; 12 column runs of reservoir_on_kick) |

Findings: the run fits the 60 minutes with two minutes to spare; the CPU total is nearly twice R7's budget,
and stands in signoff/pending (ci_budget). The march (about 19 CPU-minutes a run) and the margins bench's
cold operating points (about 17 s a sample under load) are where it goes; a cheaper march timestep that
agrees within 10 ps on t_access has not been shown, and the cycle count is not cut.
