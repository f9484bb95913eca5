# Sweep of the cell limits

The cells in sign-off show only a few points inside the limits of each dataclass. This study draws nine more MOS arrays, six mirrors, six inverter pairs, six resistor arrays, six MiM arrays and nine MOS arrays in guard rings at the edges of those limits and runs the sign-off command's DRC and LVS on them with `make sweep`. It runs outside CI.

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
| sweep_p_l0155 | pfet_01v8 | 1.5 | 0.155 | 4 | 1 | 2 |

| Mirror | Device | W (µm) | L (µm) | Fingers per unit | Ratio | Pattern | Dummies per end |
|---|---|---|---|---|---|---|---|
| sweep_mirror_n_1_8 | nfet_01v8 | 0.42 | 0.15 | 2 | 1:8 | common centroid | 1 |
| sweep_mirror_p_3_5 | pfet_01v8 | 1.005 | 0.5 | 4 | 3:5 | interdigitated | 2 |
| sweep_mirror_n_long | nfet_01v8 | 10 | 20 | 2 | 2:2 | common centroid | 1 |
| sweep_mirror_p_4_1 | pfet_01v8 | 0.42 | 0.155 | 6 | 4:1 | common centroid | 4 |
| sweep_mirror_n_2_5 | nfet_01v8 | 1 | 0.5 | 2 | 2:5 | interdigitated, symmetric | 1 |
| sweep_mirror_p_7_4 | pfet_01v8 | 0.42 | 0.15 | 4 | 7:4 | interdigitated, symmetric | 3 |

| Inverter | nfet W × fingers, L (µm) | pfet W × fingers, L (µm) | Why |
|---|---|---|---|
| sweep_inverter_min | 0.42 × 1, 0.15 | 0.42 × 1, 0.15 | smallest pair |
| sweep_inverter_odd | 1 × 3, 0.18, 2 dummies | 2 × 5, 0.18 | odd finger counts, a dummy beside a drain |
| sweep_inverter_wide_n | 4 × 10, 0.5 | 1 × 2, 0.15 | nfet strip longer than the pfet's |
| sweep_inverter_near | 1 × 1, 0.15 | 1 × 2, 0.15 | strips one pitch apart in length, so a drain via lands beyond a strap's end |
| sweep_inverter_split_min | 0.42 × 1, 0.15 | 0.42 × 1, 0.15 | smallest pair with split gates |
| sweep_inverter_split_wide_p | 1 × 2, 0.15 | 4 × 9, 0.3, 2 dummies | split gates, pfet strip longer than the nfet's |

| Resistor array | Device | W (µm) | Segment length (µm) | Segments | Dummies per end |
|---|---|---|---|---|---|
| sweep_res_min | res_high_po | 0.35 | 0.51 | 1 | 0 |
| sweep_res_wide_long | res_xhigh_po | 5.73 | 50 | 2 | 1 |
| sweep_res_four | res_high_po | 0.69 | 2 | 1, 2, 4, 8 | 4 |
| sweep_res_four_x | res_xhigh_po | 2.85 | 0.51 | 16, 3, 2, 2 | 0 |
| sweep_res_x035_long | res_xhigh_po | 0.35 | 50 | 3, 2 | 4 |
| sweep_res_h573_short | res_high_po | 5.73 | 0.51 | 2, 2 | 0 |

| MiM array | Unit (µm) | Units | Ring |
|---|---|---|---|
| sweep_mim_pair_min | 2 × 2 | 2:2 | yes |
| sweep_mim_pair_max | 30 × 30 | 4:2 | yes |
| sweep_mim_pair_bare | 5 × 7.5 | 2:6 | no |
| sweep_mim_single_min | 2 × 2 | 1 | no |
| sweep_mim_single_odd | 30 × 2.005 | 7 | no |
| sweep_mim_single_64 | 4 × 4 | 64 | no |

| Guarded MOS | Ring | Width (µm) | Pitch (µm) | Inside | Why |
|---|---|---|---|---|---|
| sweep_ring_ptap_min | ptap | 0.29 | 0.5 | nfet 0.42 × 1, L 0.15 | smallest array, narrowest ring, least pitch |
| sweep_ring_ptap_w041 | ptap | 0.41 | 0.5 | nfet 1 × 2, L 0.15 | narrowest ring whose contacts sit on the corners |
| sweep_ring_ptap_f40 | ptap | 0.29 | 0.505 | nfet 0.42 × 40, L 0.15 | long flat array |
| sweep_ring_ntap_w100 | ntap | 1.0 | 0.5 | pfet 2 × 4, L 0.15 | widest ring at the least pitch |
| sweep_ring_ntap_sparse | ntap | 0.29 | 2.0 | pfet 1 × 2, L 0.15 | widest pitch |
| sweep_ring_ntap_dummies4 | ntap | 0.5 | 0.77 | pfet 1 × 3, L 0.5, 4 dummies | most dummies |
| sweep_ring_dnw_w030 | dnw | 0.30 | 0.505 | nfet 1 × 3, L 0.18 | contacts 0.055 µm past each corner |
| sweep_ring_dnw_f1 | dnw | 0.29 | 0.5 | nfet 10 × 1, L 0.15 | tall narrow array |
| sweep_ring_dnw_wide | dnw | 1.0 | 2.0 | nfet 10 × 2, L 20 | widest ring and pitch round the largest finger |

## Result

In the `make sweep` run on commit 17c2bcb, all 33 cells passed DRC (the kit's KLayout deck and Magic's full rules) and LVS. That commit carries the fuller MOS contact columns, the split-gate inverters, the symmetric interdigitated mirrors and the resistor heads wired alike. The 29 cells before them had passed on commit 73194ac. The nine ring cells were added later and passed DRC and LVS in a sign-off run of those nine alone (`signoff run ... --only drc,lvs` on commit 90b6fc7 with the cases added), and `islib.checks.rings` found no problem in any of them. In every ring the closest two contacts are 0.36 µm apart, measured square, and no gap along the centre line exceeds the stated pitch. In the `make sweep` run on commit b0e0921 all 42 cells passed DRC and LVS together. `sweep_p_l0155` has a gate length of an odd number of grid steps, so its contacts cannot sit exactly on the finger centres.

Two earlier runs set the limits. A 30 µm pfet finger failed Magic's latch-up rule LU.3 (P-diff more than 15 µm from its N-tap), because the body tap runs along one side only, so the `Mos` dataclass stops at 10 µm per finger and wider devices take more fingers. A 0.36 µm nfet finger, where the kit's nfet model bins start, failed Magic's diff/tap.2 (transistor width under 0.42 µm), so the lower limit stays at 0.42 µm for both devices.

A resistor segment of 0.5 µm failed Magic's check that the body, read as the marker less 0.08 µm at each end, is 0.35 µm long or more, so the `ResistorArray` limit starts at 0.51 µm.

PEX, LEF and the specification were not run on these cells.
