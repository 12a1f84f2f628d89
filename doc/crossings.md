# Crossings (design review R5), run once outside CI

Command: `make crossings` (it runs `signoff sim crossings/crossings.toml nbl column margins saoffset stress
--out build/crossings`), 2026-12-25, on the design as committed with this file. The corners are those of
crossings/crossings.toml: the lock's five corners leave out these combinations of process, supply,
temperature and MIM corner. Sources: nbl and column simulate the drawn column from its extraction (decoder,
timing and logic as schematics); margins, saoffset and stress simulate the block schematics (margins and
stress: one cell with the column's write path; saoffset: one sense amplifier). margins ran without mismatch
(the nominal cell: the 100-sample rows stay in CI at the lock's corners); saoffset drew 30 fixed-seed samples
at the first corner only (ss_hot), as signoff draws a row's samples at one corner of a configuration.
The nbl, column, saoffset and stress columns are from that first pass, with the logic as the Yosys netlist;
the macro now simulates the routed netlist of the stock flow (issue 7), and those benches were not rerun at
the crossings with it.

| corner | process, VDD, temp, res/cap | nbl depth (mV) | column depth (mV) | T1..T5 least slack (ns) | split at SAE (mV) | RSNM, WM with assist (mV, nominal; margins rerun) | stress cell written |
|---|---|---|---|---|---|---|---|
| ss_hot | ss, 1.4 V, 85 C, high | -143.7 to -158.9 | - | 0.356 (T5) | 784.7 | 332.1, 565.3 | yes (flip +52 mV) |
| ff_cold_low | ff, 1.4 V, -20 C, low | -112.1 to -130.2 | -119.7 to -131.4 | 0.287 (T1) | 871.0 | 313.9, 619.8 | yes |
| sf_cold | sf, 1.4 V, -20 C | -126.1 to -138.7 | -127.2 to -137.2 | 0.229 (T1) | 1258.5 | 254.4, 735.4 | yes |
| sf_high_cold | sf, 1.98 V, -20 C | -195.2 to -213.6 | -193.6 to -210.6 | 0.159 (T1) | 1472.7 | 380.5, 1157.1 | yes |
| sf_high_hot | sf, 1.98 V, 85 C | -198.0 to -217.1 | -195.2 to -213.9 | 0.164 (T1) | 1397.3 | 333.2, 1151.8 | yes |
| fs_high_cold | fs, 1.98 V, -20 C | -187.6 to -208.6 | -188.5 to -208.0 | 0.173 (T3) | 1081.7 | 507.0, 835.0 | yes |
| fs_high_hot | fs, 1.98 V, 85 C | -188.9 to -210.9 | -190.8 to -211.0 | 0.190 (T1) | 1048.7 | 466.4, 827.0 | yes |
| mim_high_fast | ff, 1.98 V, -20 C, high | -207.2 to -227.0 | -206.9 to -223.0 | 0.169 (T3) | 1248.6 | 415.1, 1063.6 | yes |
| mim_low_slow | ss, 1.4 V, -20 C, low | -115.6 to -130.0 | -116.9 to -128.8 | 0.223 (T5) | 854.9 | 328.8, 528.1 | yes |

Also: every nbl run read right and kept all 16 cells (held_cells 16), the highest unselected wordline was
0.79 mV, the footer led the kick by 0.038 ns or more, and the sense offset's sigma was 26.0 mV at ss_hot (30
samples; row 40 mV).

Findings:
- margins at ss_hot did not run in the first pass: its flip point search (operating points, then in
  benches/margins.sp) found Q and QB equal at its first point (the bitline at VDD), a cold operating point
  that converged to the metastable solution. The margins bench now takes the flip point from a slow bitline
  ramp. Rerun, margins alone at all nine crossings (nominal cell):
  `signoff sim crossings/crossings.toml margins -j 2 --out build/crossings_margins` (2026-12-25, the design of
  the commit that records it): every crossing ran, and the table's RSNM and WM column is that rerun. RSNM is
  the first pass's within 0.1 mV (the butterfly did not change); WM with assist is 13 to 28 mV lower than the
  first pass's operating-point flip at seven crossings and 101 mV lower at mim_high_fast (the ramp's flip
  point, which the CI bench takes too, lies below the operating point's). The least are RSNM 254.4 mV at
  sf_cold and WM 528.1 mV at mim_low_slow, both far above the rows (60 and 100 mV).
- No block missed a row at these crossings; the least margins are T1 at sf, 1.98 V, -20 C (0.159 ns) and the
  shallowest depths at ff, 1.4 V, -20 C (-112.1 mV on nbl).
