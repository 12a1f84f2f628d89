# CI budget (design review R7)

CI_RUN_SUMMARY

Per bench, from ngspice's `rusage all` in each run's log (elapsed seconds of each single-threaded run, on a
machine running eight at once; the models' ~4 s of loading is not in them), from the run folder's file times
for the decks that print no rusage (margins, stress), or from the command's own CPU figure (model, nblmodel,
flow):

CI_BENCH_TABLE

## Where the wall time goes

signoff runs the rows in the order of the locked limits. The schedule of that run, read from the run
folders' times:
1. Set-up (Python environment, the stock flow for the routed logic, the column's layout, pytest):
   about 1.5 minutes.
2. The eleven marches: eight at once for 19 to 21 minutes, then three more beside the margins bench's
   samples, ending 39 minutes in.
3. The margins bench's 500 samples end 46 minutes in.
4. nbl, then the disturb bench: one 10-minute run, with the model, flow, standby, saoffset and stress
   benches beside it on the other cores.
5. The faults: kick_early reruns the 20 nbl runs with two cores, because signoff shares the cores among
   the three faults. That takes 7 minutes, while logic_slip and reservoir_on_kick_model end within 30 s.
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
  bits_ok 512 in both. Taken for the march (benches/gen_macro.py).
- The same change on the disturb bench: `signoff sim signoff/sram16x16.toml disturb --corner ff --at
  vdd=1.98 --at temp=85`. It ran in 500 s against 580 s, and cells_held was 240 in both, but the writes'
  least depth moved from -180.7 to -158.1 mV. Not taken: disturb, standby and nbl keep gear.
- Looser tolerances for the margins bench's two write transients (reltol 1e-4, vntol 1e-6, abstol 1e-12 after
  the DC analyses and the flip ramp). On one sample (tt, 1.4 V) they moved vlow_assist by 0.24 mV but saved
  only about 0.3 s of a 7.5 s run, so they were not taken.
- The drawn column's configuration now runs beside the macro's (make signoff), which saves its 1 to 3 minutes.

## Findings

CI_FINDINGS
