# Router probe

The sweep takes the router through assemblies of library cells. This probe puts it in smaller and harder places, 64 bare layouts and 12 assemblies, and runs the sign-off command's DRC on every layout it routes and LVS on the routed assemblies. It runs outside CI with `make route-probe`, which writes into `build/route_probe`. Names after the output folder run only those cases, for example `probe.py build/mine a_block_scale`.

| Group | Cases | What the layouts hold |
|---|---|---|
| Foreign metal | 9 | other nets' metal beside and over terminals on every layer, pins at the spacing |
| Own metal | 12 | thin straps, slivers, columns on a rail, wires landing off the grid |
| Wide nets | 7 | 3 to 6 mA, wires and pads over 3 µm wide beside narrow metal |
| Many terminals | 6 | nets of three to five terminals |
| Upper terminals | 4 | terminals on met3 and met4 |
| MiM plates | 5 | the capm keep-outs and wires to both plates |
| Cell vias | 3 | via arrays of the parts under the routes |
| Short hops | 6 | via pads of one layer a few grid steps apart |
| Other | 11 | slots that a wire could close into a hole, sealed pads |
| Long nets | 1 | two pads 250 µm apart in x and in y (`l_diagonal_250`) |
| Assemblies | 12 | library cells joined by the router, one at the LNA's scale |

For each routed layout the script also joins the merged metal through the cuts, to show that every net is whole and no two nets touch, and checks it for gaps under the spacing and for holes under 0.14 µm² with klayout.db. It fails if a case that should route is refused, if a case marked as refused routes, or if one of those checks finds a fault. Seven cases must be refused. Four of them are limits of the router: a met2 pin hemmed at the spacing on its own layer, and three straps of 0.14 µm whose centre lines fall between points of the 0.1 µm grid. The other three have no room at all: a pad sealed on every side, a via3 pad between walls it does not fit, and a 2.22 µm wire onto a 0.32 µm drain strap.

`a_block_scale` is a placement at the LNA's scale, the one that the third round of the design review tried the router on: `mim_dcblock` at (0, 0), `inverter_m1` at (240, 63), `res_ratio` at (241.5, 82) and `mirror_n` at (241.5, 50) µm, with 10 µm met4 pads whose lower left corners sit at (-20, 64), (268, 78) and (268, 40). Its seven nets are listed below. The parts' own straps cannot carry these currents, so the case tests the router alone. The pads are drawn in the top cell and carry the ports of their nets.

| Net | Joins | Current (mA) |
|---|---|---|
| VDD | `inverter_m1` VDD, pad at (268, 78) | 3.8 |
| VSS | `inverter_m1`, `mirror_n` and `res_ratio` VSS | 3.8 |
| OUTF | `inverter_m1` OUT, `res_ratio` B3 | 3.8 |
| FBN | `res_ratio` A3, `inverter_m1` INN | 1.0 |
| RFIN | `mim_dcblock` BOT, pad at (-20, 64) | 1.0 |
| BIAS | `mirror_n` OUT, pad at (268, 40) | 1.0 |
| CIN | `inverter_m1` INP, `mim_dcblock` TOP | 0.1 |

The router of commit 0539258, before the search took the point nearest the goal among equal estimates, stopped `l_diagonal_250` at the limit of 4,000,000 points after 58 s, and it left the block's FBN via pad 0.225 µm from the merged VSS metal, where the kit's KLayout deck found one m2.3ab edge pair and Magic four met2.3b errors (a run of the case alone on the working tree over that commit).

## Result

In the `make route-probe` run on commit df0de3d, 69 cases routed, the seven above were refused as marked, and all 58 routed layouts and all 11 routed assemblies passed DRC, the assemblies LVS too. `l_diagonal_250` routed in 0.58 s after 32,644 points. `a_block_scale` routed all seven nets in 57.5 s, the slowest case, with 2,451,189 points for CIN, 181,033 for VSS and 30,459 for FBN, and it passed DRC and LVS. CIN, a 0.1 mA net routed last across the block, uses 61 % of the point limit. The earlier runs: on commit 4ba1988 the slowest case, a 3.5 mA wire over a rail with columns (`o_rail_columns_3p5ma`), took 7.9 s to route (6.7 s on commit f084d9d). The first run of the probe, on the router of commit e5f0f1f, found five faults that are mended now and that `tests/test_route_rules.py` holds: a path that stepped back and forth until the via rule lapsed, two arrays of one via layer whose pads on their other metal sat 0.08 µm apart, metal made wide only by merging held to the plain spacing, a wire that closed a slot into a hole under m1.7, and the front of a run taken for an edge beside the net's own metal. PEX, LEF and LVS of the bare layouts were not run.
