# MOS array sweep

The four MOS cells in sign-off show only one corner of the `Mos` limits. This study draws eight more arrays at the edges of those limits and runs the sign-off command's DRC and LVS on them with `make sweep`. It runs outside CI.

| Cell | Device | W (µm) | L (µm) | Fingers | Multiplier | Dummies per end |
|---|---|---|---|---|---|---|
| sweep_n_min | nfet_01v8 | 0.42 | 0.15 | 1 | 1 | 1 |
| sweep_p_min | pfet_01v8 | 0.42 | 0.15 | 1 | 1 | 1 |
| sweep_n_odd | nfet_01v8 | 1.005 | 0.18 | 3 | 1 | 4 |
| sweep_p_odd | pfet_01v8 | 0.755 | 0.5 | 5 | 2 | 2 |
| sweep_n_long | nfet_01v8 | 10 | 20 | 2 | 1 | 1 |
| sweep_p_wide | pfet_01v8 | 10 | 0.15 | 2 | 1 | 1 |
| sweep_n_mult | nfet_01v8 | 0.65 | 0.25 | 2 | 3 | 3 |
| sweep_p_l035 | pfet_01v8 | 0.42 | 0.35 | 7 | 1 | 1 |

## Result

In the `make sweep` run on the commit that added this study, all eight cells passed DRC (the kit's KLayout deck and Magic's full rules) and LVS. An earlier run of the same sweep with a 30 µm pfet finger failed Magic's latch-up rule LU.3 (P-diff more than 15 µm from its N-tap), because the body tap runs along one side only. The `Mos` dataclass therefore stops at 10 µm per finger, and wider devices take more fingers.

PEX, LEF and the specification were not run on these cells.
