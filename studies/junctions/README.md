# Source and drain junctions against Magic

The MOS arrays are one diffusion strip with one kit device per finger and one dummy finger at each end. The netlist writer gives every device its own share of the diffusion: a region between two gates is split in half, an end region belongs to its one gate, and each perimeter runs round the whole share with the gate edge included, because the kit's models set permod = 1 and take W off themselves. This study checks that bookkeeping once against the layout. It simulates the source and drain capacitance of two cells at 1 GHz from the committed schematic (`cells/CELL.spice`) and from Magic's extraction of our GDS (`signoff extract`), and it also adds up the diffusion area and perimeter on each net of both netlists. The study runs outside CI.

| Cell | Device | W (µm) | L (µm) | Fingers |
|---|---|---|---|---|
| mos_n | nfet_01v8 | 2 | 0.15 | 8 |
| mos_n_l030 | nfet_01v8 | 5 | 0.3 | 4 |

The bench (`bench.spice`) holds four copies of a cell, all at tt and 27 °C. Two are in saturation (G = 0.9 V, D = 0.9 V, S = B = 0 V) and two are off (G = 0 V, D = 0.9 V, S = B = 0 V). In one copy of each pair the AC source is on S and in the other on D, and every other terminal sits on an ideal source, so it is AC ground. C_S = Im(Y)/(2πf), where Y is the AC current into S over the AC voltage on S, and C_D likewise. With the gate off the junctions are a larger share of C_S, so that bias is the more sensitive one.

Each cell is simulated from four netlists:

| Netlist | Made from |
|---|---|
| schematic | `cells/CELL.spice` as committed |
| perimeter_old | the schematic with W taken off every pd and ps and clipped at 0, which is the convention of the earlier writer |
| magic_devices | Magic's netlist with its wiring capacitors (the `Cw` lines) left out |
| magic_wiring | Magic's netlist as written |

The figure that must agree within 1 % is the schematic against magic_devices, because both then hold the same devices and differ only in what each says about them. The magic_wiring figures show how much the wiring adds, and perimeter_old shows how far a perimeter error moves the result.

## Running

```
studies/junctions/run.sh
```

The script runs `make` at the root, extracts both cells with `signoff extract signoff/lna.toml mos_n mos_n_l030 --to studies/junctions/runs/extracted`, and then runs ngspice once for each cell, netlist and branch (24 runs, one at a time, about 100 s here). Every run has its own folder `runs/CELL/NETLIST/BRANCH/` with a `.spiceinit` that sets `num_threads=1`, `ng_nomodcheck` and `ngbehavior=hsa`, and ngspice is started there with `SPICE_USERINIT_DIR` on that folder. Models come from `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`, section tt. The script stops when PDK_ROOT is unset, when `cells/CELL.spice` differs from the freshly built `build/spice/CELL.spice` (then the schematic does not describe the GDS), when a log holds an error or a warning, or when ngspice did not print "Compatibility modes selected: hs a". `summary.py` then reads every log and both netlists of each cell, fails on a missing, repeated or unparsed value, writes `runs/summary.txt` and exits with 1 if any schematic figure differs from magic_devices by more than 1 % in any branch. `runs/` is not committed.

## Results

All figures in this section come from one run of `studies/junctions/run.sh` on commit 22f1598, with no uncommitted changes under `islib/` or `cells/` and this study's files as committed next. An earlier run on 3332dfa gave the same figures. The run passed: every schematic figure equals magic_devices to the printed digits, in both cells, at both biases and in all three branches.

| Cell | Bias | Figure | Schematic (fF) | Magic, devices (fF) | Difference (%) | Magic with wiring (fF) | Schematic against it (%) |
|---|---|---|---|---|---|---|---|
| mos_n | saturation | C_S | 19.502 | 19.502 | 0.000 | 23.597 | −17.35 |
| mos_n | saturation | C_D | 8.381 | 8.381 | 0.000 | 11.897 | −29.56 |
| mos_n | off | C_S | 13.704 | 13.704 | 0.000 | 17.799 | −23.01 |
| mos_n | off | C_D | 8.385 | 8.385 | 0.000 | 11.901 | −29.55 |
| mos_n_l030 | saturation | C_S | 40.261 | 40.261 | 0.000 | 44.667 | −9.86 |
| mos_n_l030 | saturation | C_D | 10.369 | 10.369 | 0.000 | 13.558 | −23.52 |
| mos_n_l030 | off | C_S | 21.385 | 21.385 | 0.000 | 25.791 | −17.08 |
| mos_n_l030 | off | C_D | 10.418 | 10.418 | 0.000 | 13.607 | −23.43 |

The table is at S = B = 0 V exactly. The drain currents of the schematic and magic_devices copies are equal too (654.14 µA for mos_n and 567.83 µA for mos_n_l030 in saturation). Magic's wiring capacitors add 4.09 fF to C_S and 3.52 fF to C_D of mos_n, and 4.41 fF and 3.19 fF on mos_n_l030. The largest of them is between D and S (2.76 fF and 2.45 fF).

### Diffusion per net

The agreement is exact because Magic gives every device the same ad, as, pd and ps as the schematic. Summed over each net, the two netlists agree to the last digit:

| Cell | Net | Area (µm²), schematic and Magic | Perimeter (µm), schematic and Magic | Perimeter (µm), old convention |
|---|---|---|---|---|
| mos_n | S | 2.80 | 22.80 | 2.80 |
| mos_n | D | 2.24 | 18.24 | 2.24 |
| mos_n | B | 1.14 | 9.14 | 5.14 |
| mos_n_l030 | S | 4.20 | 31.68 | 1.68 |
| mos_n_l030 | D | 2.80 | 21.12 | 1.12 |
| mos_n_l030 | B | 2.85 | 21.14 | 11.14 |

Both netlists also hold the same devices: every finger has the same W and L, and the fingers on G between D and S and the dummies on B between S and B have the same counts.

### Perimeter sensitivity

With the dummies held on the +1 µV branch (next section), the old convention lowers C_S by 0.15 % to 0.75 % and C_D by 0.39 % to 0.98 %:

| Cell | Bias | Figure | Old convention at 0 V (fF) | Against magic_devices at 0 V (%) | At S = +1 µV (%) | At S = −1 µV (%) |
|---|---|---|---|---|---|---|
| mos_n | saturation | C_S | 19.341 | −0.83 | −0.50 | −1.16 |
| mos_n | saturation | C_D | 8.299 | −0.98 | −0.98 | −0.98 |
| mos_n | off | C_S | 13.538 | −1.21 | −0.75 | −5.39 |
| mos_n | off | C_D | 8.302 | −0.98 | −0.98 | −0.98 |
| mos_n_l030 | saturation | C_S | 39.585 | −1.68 | −0.15 | −1.03 |
| mos_n_l030 | saturation | C_D | 10.328 | −0.40 | −0.40 | −0.40 |
| mos_n_l030 | off | C_S | 20.013 | −6.41 | −0.29 | −5.38 |
| mos_n_l030 | off | C_D | 10.377 | −0.39 | −0.39 | −0.39 |

This is not the 2.3 % and 3.2 % seen on the earlier writer. In the present layout every S and D region lies between two gates, so the old convention removes only the two 0.28 µm field sides of each region, at the kit's small field sidewall capacitance. The larger figures at 0 V and at −1 µV come mostly from the dummies (next section), not from the perimeters. We did not rebuild the earlier layout to see where its 2 to 3 % came from. The capacitance bar alone would therefore let the old convention through on C_D and, with the dummies on the +1 µV branch, on C_S as well. The per-net perimeters catch it at once (2.80 µm against 22.80 µm on the S net of mos_n).

### Dummies at V_DS = 0

Each dummy has S on one side and B on the other, so it sits at V_DS = 0 with its gate off. The kit's BSIM4 model picks source and drain by the sign of V_DS, and the two choices do not give the same capacitance on the S side. At exactly 0 V the sign comes from rounding in the solution. `bench.spice` therefore also runs with S held 1 µV above and 1 µV below B, which settles the choice for both dummies:

| Cell | Bias | C_S at 0 V (fF) | C_S at +1 µV (fF) | C_S at −1 µV (fF) | 0 V matches |
|---|---|---|---|---|---|
| mos_n | saturation | 19.502 | 19.562 | 19.443 | neither (one dummy each way) |
| mos_n | off | 13.704 | 13.763 | 13.644 | neither (one dummy each way) |
| mos_n_l030 | saturation | 40.261 | 40.261 | 39.376 | +1 µV |
| mos_n_l030 | off | 21.385 | 21.385 | 20.500 | +1 µV |

These are the schematic figures, and magic_devices gives the same numbers in every branch. One dummy moves C_S by 0.06 fF on mos_n and by 0.44 fF on mos_n_l030. Here both netlists landed on the same branch, but two netlists that land on different ones would differ by up to 2.2 % (mos_n_l030 in saturation) with nothing wrong in either. The old-convention netlist did land differently at 0 V. Its C_S falls by 0.38 fF per dummy on mos_n and 0.96 fF on mos_n_l030 (off) from the +1 µV to the −1 µV branch, against 0.06 fF and 0.44 fF with the schematic's perimeters, so on the −1 µV branch the dummy's capacitance depends much more on its S-side perimeter. The pass bar is applied in all three branches.

### Magic's netlist

Besides its wiring capacitors, Magic's netlist differs from the schematic in three harmless ways. It lists the devices in its own order, not along the strip. It writes drain and source the other way round on half of the active fingers (4 of 8 on mos_n, 2 of 4 on mos_n_l030). It leaves nf out, which the kit's subcircuit takes as 1. The swap does not matter in this bench, because every active finger has V_DS = 0.9 V. In a circuit where an array can sit at V_DS = 0, the branch effect above would apply to the active fingers too, and the swapped fingers would then take the other branch.

## Not run

- The other cells (mos_p, mos_p_l030, mos_n_m2, mos_p_f3), so no pfet and no multiplier or odd finger count.
- Corners other than tt at 27 °C, and frequencies other than 1 GHz.
- Magic's "rc" extraction. The library extracts with the default "c", so there are no wiring resistors.
- Any other bias, and any check of the gate capacitance.
- The earlier layout, so the 2.3 % and 3.2 % quoted for the earlier writer were not reproduced.
