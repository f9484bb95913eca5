# Sweep of the cell limits

The cells in sign-off show only a few points inside the limits of each dataclass. This study draws nine more MOS arrays, six mirrors, six inverter pairs, six resistor arrays, six MiM arrays, nine MOS arrays in guard rings, four arrays with the gate strapped at both ends, two PNP arrays and seventeen routed assemblies at the edges of those limits and runs the sign-off command's DRC and LVS on them with `make sweep`. It runs outside CI.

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

Four more arrays have their gate strapped at both ends of the fingers (`gate_ends = 2`).

| Two-ended gate | Device | W (µm) | L (µm) | Fingers | Dummies per end | Why |
|---|---|---|---|---|---|---|
| sweep_ends2_min | nfet_01v8 | 0.42 | 0.15 | 1 | 1 | smallest array |
| sweep_ends2_p | pfet_01v8 | 2 | 0.15 | 5 | 2 | pfet, with the bottom bar inside the n-well under the ntap's nsdm |
| sweep_ends2_l1 | nfet_01v8 | 1 | 1 | 3 | 1 | long gate, a dummy beside a drain |
| sweep_ends2_ring_ptap | nfet_01v8 in a ptap ring (0.29 µm, pitch 0.5 µm) | 2 | 0.15 | 4 | 1 | inside a guard ring |

Two PNP arrays put the 1:8 block in two rings of dummies, the most that `PnpArray` takes, at each emitter size.

| PNP array | Emitter (µm) | Rings of dummies | Devices |
|---|---|---|---|
| sweep_pnp_068_d2 | 0.68 | 2 | 9 and 40 dummies |
| sweep_pnp_340_d2 | 3.4 | 2 | 9 and 40 dummies |

The router cases are assemblies of `mirror_n`, `mirror_p`, `res_ratio`, `res_bias` and `mim_array` joined by `islib.route`. They take the net currents from none to 5 mA, where a met1 wire is 5.54 µm wide and the wide-metal spacing applies, put the parts 1 µm and 60 µm apart, side by side and stacked, and route nets of three terminals, nets that cross, and nets past a MiM array and over the resistor array's met2 links.

| Assembly | Parts | Links (mA) | Why |
|---|---|---|---|
| sweep_route_0ma, _0p1265ma, _1ma, _2ma | mirror_n, res_ratio 2 µm to its right | VSS and IN to B1 at 0.4, VSS at 0, 0.1265, 1 and 2 | the width steps, 0.14 to 0.15 µm at 0.1265 mA |
| sweep_route_vss_3p5ma, _vss_3p5ma_gap1 | the same, 2 and 1 µm apart | VSS 3.5, IN 0.4 | met1 and met2 over 3 µm wide beside a narrow net |
| sweep_route_pair_3p5ma, _pair_5ma | two mirror_n 2 µm apart | VSS 3.5 or 5 | a wide wire landing on two rails, with no via |
| sweep_route_gap1, _far | mirror_n, res_ratio 1 or 60 µm to its right | VSS 2, IN 0.4 | close and far parts |
| sweep_route_stacked_0p4ma | mirror_n 1.5 µm above res_ratio, res_bias beside | VSS on three parts 0.4, IN 0.4, REF 0.1 | stacked parts, three terminals |
| sweep_route_over | mirror_n, mirror_p, mirror_n 1 µm apart | VSS 1 across mirror_p, BIAS 0.2 on three pins, MID 0.1265 | a route over a cell |
| sweep_route_cross | two mirror_n stacked, res_ratio | INA to B1, INB to B3, 0.5 each | crossing nets |
| sweep_route_mim, _mim_plates, _mim_ring | a mirror_n 2 µm from each side of mim_array (one only in `_mim_ring`) | VSS 1 and BIAS 0.3 past the array, TOPA 0.1 to a mirror, and BOTA 0.1 too in `_mim_plates`, VSS 0 to the dummies' ring in `_mim_ring` | the MiM keep-outs and the plate pins |
| sweep_route_res | mirror_n below and above res_ratio | across its links, to B2 | the resistor array's met2 links |

Three more assemblies must be refused, and `cases.py` fails unless the router refuses each with the message that it names. A 3.5 mA wire (3.88 µm) cannot cover the 0.32 µm IN strap of `mirror_n`, which sits 0.14 µm from the drain columns where a wide wire needs 0.28 µm (the strap itself holds 0.29 mA). A 2.22 µm wire cannot land on a rail inside a 1.5 µm gap between two parts. The A1 pin of `res_ratio` is 0.26 µm tall between two met2 shapes 0.14 µm away, and met2 runs only vertically, so no wire reaches it on met2 and no via pad fits on it. That last one is a limit of the resistor array's pins for the router, and the LNA must take a resistor's end pins where they have room.

## Result

In the `make sweep` run on commit 17c2bcb, all 33 cells passed DRC (the kit's KLayout deck and Magic's full rules) and LVS. That commit carries the fuller MOS contact columns, the split-gate inverters, the symmetric interdigitated mirrors and the resistor heads wired alike. The 29 cells before them had passed on commit 73194ac. The nine ring cells were added later and passed DRC and LVS in a sign-off run of those nine alone (`signoff run ... --only drc,lvs` on commit 90b6fc7 with the cases added), and `islib.checks.rings` found no problem in any of them. In every ring the closest two contacts are 0.36 µm apart, measured square, and no gap along the centre line exceeds the stated pitch. In the `make sweep` run on commit b0e0921 all 42 cells passed DRC and LVS together. `sweep_p_l0155` has a gate length of an odd number of grid steps, so its contacts cannot sit exactly on the finger centres.

Two earlier runs set the limits. A 30 µm pfet finger failed Magic's latch-up rule LU.3 (P-diff more than 15 µm from its N-tap), because the body tap runs along one side only, so the `Mos` dataclass stops at 10 µm per finger and wider devices take more fingers. A 0.36 µm nfet finger, where the kit's nfet model bins start, failed Magic's diff/tap.2 (transistor width under 0.42 µm), so the lower limit stays at 0.42 µm for both devices.

A resistor segment of 0.5 µm failed Magic's check that the body, read as the marker less 0.08 µm at each end, is 0.35 µm long or more, so the `ResistorArray` limit starts at 0.51 µm.

The router's first sweep found four faults, which are mended. Two via pads of one path left a 0.32 µm notch where met3 over 3 µm wide needs 0.40 µm. A wide wire landing 10 nm past a rail left a jog that Magic's met1.3a (metal near metal over 3 µm wide) flags. A via3 on a MiM capacitor was read as joining its top plate to the met3 below, and a wire could land on a thin strap by its corner. `studies/route_probe` found five more on smaller layouts. In the `make sweep` run on commit 430b4e9, all 65 cells passed DRC and LVS and the three assemblies above were refused as they must be (59 cells on commit 4ba1988, before the two-ended arrays and the PNP arrays). Drawing an assembly, its routes included, took 0.2 to 2.6 s on commit f084d9d, the 60 µm case being the slowest. Note that LVS passes even with a MiM array's dummy ring left off VSS, because its dummies are shorted capacitors that the comparison drops, so LVS cannot show that ring's tie.

The four two-ended arrays and the two PNP arrays also passed PEX and LEF, with DRC and LVS again, in a sign-off run of their own on commit 430b4e9 (`--only drc,lvs,pex,lef`, from a configuration under `build/` in the form of `sweep.toml`, with LEF written by `islib.lef`).

PEX, LEF and the specification were not run on the other cells.
