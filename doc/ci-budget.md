# CI budget (design review R7)

The clean-clone CI run of commit 2445f51 (revision 2; `.ci/run` under `/usr/bin/time -v`, set-up included,
8 cores, nothing else running, 2026-12-26) took 65.1 minutes of wall time and 403.9 CPU-minutes of user and
system time; its largest process held 2.43 GB. It exited 0: SIGNOFF OPEN for sram16x16 (active_power and
write_stress missed, both in signoff/pending), SIGNOFF PASS for sram_column, pytest 114 passed, every planted
fault caught (kick_early, logic_slip, reservoir_on_kick_model; column_open and reservoir_on_kick). The limits
are 200 CPU-minutes and 40 minutes on 8 cores (design review D11): both are missed (pending: ci_budget; issue
12). The run before it, of 2af6246, took 66.1 minutes and 425.7 CPU-minutes and failed only on kick_early
(doc/failures.md, item 56).

Per bench in the run of 2445f51, from ngspice's `rusage all` in each run's log (elapsed seconds of each
single-threaded run, eight at once), or from the run folders' file times where a deck prints no rusage:

| bench | runs | each | sum (CPU-min) |
|---|---|---|---|
| march | 11 | 1344 to 1556 s | 268.7 |
| margins (file times) | 500 | 4 to 9 s | 45.5 |
| nbl | 20 | 49 to 103 s | 26.1 |
| fault kick_early (nbl again) | 20 | 48 to 89 s | 22.0 |
| model | 5 | 175 to 205 s (its cpu_s) | 15.8 |
| disturb | 1 | 770 s | 12.8 |
| saoffset | 150 | 1 to 3 s | 4.6 |
| standby | 1 | 144 s | 2.4 |
| stress (file times) | 10 | 4 to 6 s | 0.8 |

The march costs 1344 to 1556 s a run against 808 to 968 s before revision 2 (18,466 timepoints at ss, 1.4 V,
-20 C against 17,048); nbl costs 49 to 103 s against 40 to 55 s, since it integrates with trtol 3 (failures
item 49). The figures below this section are those of the runs before revision 2.

## Before revision 2

The clean-clone CI run of commit b56c448 (`.ci/run`, set-up included, 8 cores, 2026-12-26) took 59.5 minutes
of wall time and 371.7 CPU-minutes of user and system time (`/usr/bin/time -v`). The limits are the issue's
60 minutes and R7's 3.5 CPU-hours (210 CPU-minutes). Verdicts: SIGNOFF OPEN for sram16x16, with every miss in
signoff/pending; SIGNOFF PASS for sram_column.

The run before it, of 4898806, took 66.2 minutes and 430 CPU-minutes. It was the same design, but its march
integrated by gear. Its march took 218 CPU-minutes, against 164 in this run.

Per bench, from ngspice's `rusage all` in each run's log (elapsed seconds of each single-threaded run, on a
machine running eight at once; the models' ~4 s of loading is not in them), from the run folder's file times
for the decks that print no rusage (margins, stress), or from the command's own CPU figure (model, nblmodel,
flow):

| bench | runs | each | sum (CPU-min) | how measured |
|---|---|---|---|---|
| march | 11 | 808 to 968 s | 163.7 | rusage |
| margins | 500 | 17.9 s on average | 149.2 | run folders' file times (models' loading included) |
| nbl | 20 | 40 to 55 s | 16.2 | rusage |
| disturb | 1 | 581 to 581 s | 9.7 | rusage |
| saoffset | 150 | 1 to 1 s | 2.8 | rusage |
| standby | 1 | 82 to 82 s | 1.4 | rusage |
| stress | 10 | 4.1 s on average | 0.7 | run folders' file times (models' loading included) |
| model | 5 | 109 to 124 s | 9.7 | the command's cpu_s |
| nblmodel | 5 | 9 to 12 s | 0.8 | the command's cpu_s |
| flow | 1 | 71.4 s | 1.2 | the script's summary (ORFS and its DRC; OpenSTA not counted) |
| logic | 1 | under 0.1 min | < 0.1 | Icarus |
| fault kick_early | 20 | 34 to 50 s | 13.7 | rusage |
| fault logic_slip | 0 | - | 0.0 | rusage |
| fault reservoir_on_kick_model | 0 | - | 0.0 | rusage |

The faults' runs: kick_early reran the 20 nbl runs; logic_slip reran Icarus and reservoir_on_kick_model
the five nblmodel runs, each in seconds (their folders hold no rusage). The sram_column configuration, with its
12 column runs, DRC, LVS, extraction and its two faults, took under a minute beside the macro's.

## Where the wall time goes

signoff runs the rows in the order of the locked limits. The schedule of the run of 4898806 (gear), read from
the run folders' times:
1. Set-up (Python environment, the stock flow for the routed logic, the column's layout, pytest):
   about 1.5 minutes.
2. The eleven marches: eight at once for 19 to 21 minutes, then three more beside the margins bench's
   samples, ending 39 minutes after signoff started (41 after .ci/run did).
3. The margins bench's 500 samples end 46 minutes after signoff started.
4. nbl, then the disturb bench: one 10-minute run, with the model, flow, standby, saoffset and stress
   benches beside it on the other cores.
5. The faults: kick_early reruns the 20 nbl runs two at a time; signoff appears to share the eight cores
   among the three faults. That takes 7 minutes, while logic_slip and reservoir_on_kick_model end within 30 s.
6. The drawn column's configuration runs beside the macro's from the start, and ends within a minute.

## What was tried to shorten it

- Cheaper timepoints for the march (the architecture allows them where a fine-step run agrees within 10 ps on
  t_access). Runs: `signoff sim signoff/sram16x16.toml march --corner ss --at vdd=1.4 --at temp=-20`, each
  on a copy of the project whose benches/march.sp carried one change.
  - reltol = 2e-3: 28% fewer timepoints (12,203 against 17,048), but t_access 5.9728 ns against the
    fine run's 5.8061 ns (+167 ps).
  - trtol = 14: the same (5.9735 ns, 12,192 timepoints).
  - Neither was taken.
- Trapezoidal integration (method = trap in place of gear), the same command: 10,956 timepoints against
  17,048, 861 s against 1,214 s, t_access 5.8158 ns against 5.8061 ns (+9.7 ps, inside the 10 ps),
  bits_ok 512 in both. Taken for the march in b56c448, then taken out (findings below).
- The same change on the disturb bench: `signoff sim signoff/sram16x16.toml disturb --corner ff --at
  vdd=1.98 --at temp=85`. It ran in 500 s against 580 s, and cells_held was 240 in both, but the writes'
  least depth moved from -180.7 to -158.1 mV. Not taken: disturb, standby and nbl keep gear.
- Looser tolerances for the margins bench's two write transients (reltol 1e-4, vntol 1e-6, abstol 1e-12 after
  the DC analyses and the flip ramp). On one sample (tt, 1.4 V) they moved vlow_assist by 0.24 mV but saved
  only about 0.3 s of a 7.5 s run, so they were not taken.
- The drawn column's configuration now runs beside the macro's (make signoff), which saves its 1 to 3 minutes.
- In the run of b56c448 (trap), times from the start of .ci/run:
  - The marches ended 32 minutes in (41 with gear).
  - The margins bench ended 41 minutes in.
  - The disturb bench ran from 43 to 52 minutes.
  - The faults then took 7 minutes.

## Findings

- The 60 minutes were met, by 0.5 minute, only in the run of b56c448, with the trapezoidal march; with gear
  (the design as committed) the run of 4898806 took 66.2 minutes. Neither meets R7's 210 CPU-minutes
  (pending: ci_budget). The march (164 CPU-minutes) and the margins bench's 500 samples (149) are most of it.
- The trapezoidal rule does not meet the architecture's condition at every corner. It was taken after one
  comparison, at ss, 1.4 V, -20 C (+9.7 ps). The CI run then showed read access at ss, 1.4 V, 85 C of
  5.051 ns against gear's 4.913 ns in the run of 4898806: +138 ps, outside the 10 ps. The march is back
  on gear, which brings the CI back to about 66 minutes (pending: ci_budget).
- The faults take 7 minutes at the end. kick_early's 20 nbl runs went two at a time, while the two other
  faults ended within half a minute.
