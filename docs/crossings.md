# Crossings (design review R5), run once outside CI

Command: `make crossings` (it runs `signoff sim crossings/crossings.toml nbl column margins saoffset stress
--out build/crossings`), 2026-12-25, on the design as committed with this file. The corners are those of
crossings/crossings.toml: the lock's five corners leave out these combinations of process, supply,
temperature and MIM corner. Sources: nbl and column simulate the drawn column from its extraction (decoder,
timing and logic as schematics); margins, saoffset and stress simulate the block schematics (margins and
stress: one cell with the column's write path; saoffset: one sense amplifier). margins ran without mismatch
(the nominal cell: the 100-sample rows stay in CI at the lock's corners); saoffset drew 30 fixed-seed samples
at the first corner only (ss_hot), as signoff draws a row's samples at one corner of a configuration.

| corner | process, VDD, temp, res/cap | nbl depth (mV) | column depth (mV) | T1..T5 least slack (ns) | split at SAE (mV) | RSNM, WM with assist (mV, nominal) | stress cell written |
|---|---|---|---|---|---|---|---|
| ss_hot | ss, 1.4 V, 85 C, high | -143.7 to -158.9 | - | 0.356 (T5) | 784.7 | failed (below) | yes (flip +52 mV) |
| ff_cold_low | ff, 1.4 V, -20 C, low | -112.1 to -130.2 | -119.7 to -131.4 | 0.287 (T1) | 871.0 | 313.9, 634.2 | yes |
| sf_cold | sf, 1.4 V, -20 C | -126.1 to -138.7 | -127.2 to -137.2 | 0.229 (T1) | 1258.5 | 254.4, 763.1 | yes |
| sf_high_cold | sf, 1.98 V, -20 C | -195.2 to -213.6 | -193.6 to -210.6 | 0.159 (T1) | 1472.7 | 380.5, 1172.7 | yes |
| sf_high_hot | sf, 1.98 V, 85 C | -198.0 to -217.1 | -195.2 to -213.9 | 0.164 (T1) | 1397.3 | 333.2, 1169.6 | yes |
| fs_high_cold | fs, 1.98 V, -20 C | -187.6 to -208.6 | -188.5 to -208.0 | 0.173 (T3) | 1081.7 | 507.0, 848.5 | yes |
| fs_high_hot | fs, 1.98 V, 85 C | -188.9 to -210.9 | -190.8 to -211.0 | 0.190 (T1) | 1048.7 | 466.4, 841.9 | yes |
| mim_high_fast | ff, 1.98 V, -20 C, high | -207.2 to -227.0 | -206.9 to -223.0 | 0.169 (T3) | 1248.6 | 415.1, 1164.4 | yes |
| mim_low_slow | ss, 1.4 V, -20 C, low | -115.6 to -130.0 | -116.9 to -128.8 | 0.223 (T5) | 854.9 | 328.8, 550.5 | yes |

Also: every nbl run read right and kept all 16 cells (held_cells 16), the highest unselected wordline was
0.79 mV, the footer led the kick by 0.038 ns or more, and the sense offset's sigma was 26.0 mV at ss_hot (30
samples; row 40 mV).

Findings:
- margins at ss_hot did not run: its flip point search (operating points, benches/margins.sp) found Q and QB
  equal at its first point (the bitline at VDD), a cold operating point that converged to the metastable
  solution. A bench fault at a point outside the lock's corners (ss is cold there); the stress bench's slow
  bitline ramp does not have it. Listed in signoff/pending (crossings) until the margins bench takes the ramp.
- No block missed a row at these crossings; the least margins are T1 at sf, 1.98 V, -20 C (0.159 ns) and the
  shallowest depths at ff, 1.4 V, -20 C (-112.1 mV on nbl).
