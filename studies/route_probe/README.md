# Router probe

The sweep takes the router through assemblies of library cells. This probe puts it in smaller and harder places, 63 bare layouts and 11 assemblies, and runs the sign-off command's DRC on every layout it routes and LVS on the routed assemblies. It runs outside CI with `make route-probe`, which writes into `build/route_probe`.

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
| Assemblies | 11 | library cells joined by the router |

For each routed layout the script also joins the merged metal through the cuts, to show that every net is whole and no two nets touch, and checks it for gaps under the spacing and for holes under 0.14 µm² with klayout.db. It fails if a case that should route is refused, if a case marked as refused routes, or if one of those checks finds a fault. Seven cases must be refused. Four of them are limits of the router: a met2 pin hemmed at the spacing on its own layer, and three straps of 0.14 µm whose centre lines fall between points of the 0.1 µm grid. The other three have no room at all: a pad sealed on every side, a via3 pad between walls it does not fit, and a 2.22 µm wire onto a 0.32 µm drain strap.

## Result

In the `make route-probe` run on commit 4ba1988, 67 cases routed, the seven above were refused as marked, and all 57 routed layouts and all 10 routed assemblies passed DRC, the assemblies LVS too. The slowest case, a 3.5 mA wire over a rail with columns (`o_rail_columns_3p5ma`), took 7.9 s to route (6.7 s in a run on commit f084d9d). The first run of the probe, on the router of commit e5f0f1f, found five faults that are mended now and that `tests/test_route_rules.py` holds: a path that stepped back and forth until the via rule lapsed, two arrays of one via layer whose pads on their other metal sat 0.08 µm apart, metal made wide only by merging held to the plain spacing, a wire that closed a slot into a hole under m1.7, and the front of a run taken for an edge beside the net's own metal. PEX, LEF and LVS of the bare layouts were not run.
