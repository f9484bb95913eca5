# Gate resistance of a MOS array strapped at both ends

A `Mos` with `gate_ends = 2` contacts every active finger at both ends. The fingers run on below the diffusion, past the source strap, to a second poly bar with one licon per finger under a bottom gate strap of met1. Two met1 bars 0.5 µm wide, one at each end of the array over the dummy regions and outside every other met1 shape, join the bottom strap to the top one, so the gate is one met1 ring round the drain and source straps. The body tap and rail move down below the bottom strap. The bottom bar's npc must keep npc.2 from the npc of the dummy contacts beside it, so in `mos_n_w4` its licon ends 0.845 µm below the diffusion, where the top bar's licon starts 0.62 µm above it. Each end bar of `mos_n_w4` is 5.955 µm long, 11.9 squares of met1 (1.49 Ω at 0.125 Ω/sq), and the pair in parallel is 0.74 Ω against 12.5 Ω for the fingers by hand. A source on the body net, as in a `dnw` ring or an inverter, runs down to the rail through the bottom strap's row, so two ends are refused there.

`islib.mos.gate_resistance` gives the figure by hand from the finger as the generator draws it. A finger of W/L squares of poly is a line of R_w = R_sheet·W/L with its gate current drawn evenly along it. Fed at one end through a contact R_c and the run of L-wide poly from the diffusion to the contact R_e, it gives R_c + R_e + R_w/3. Fed at both ends it gives (R_c + R_e + R_w/6)/2 where both ends are alike. Our two ends differ, so the function takes the share of the current that each end feeds and gives the mean drop along the line, which `tests/test_gate_resistance.py` holds to a ladder of 2000 nodes. The fingers are in parallel. The kit's figures come from the extract section of Magic's `sky130A.tech` (48.2 Ω/sq for poly, 152 Ω for one licon on poly).

## Running it

From the project root, outside CI:

```
build/venv/bin/python studies/gate_resistance/gate.py build/gate_resistance
```

The script draws `mos_n_w4` with one gate end and with two, extracts each with Magic (`extresist all` with `ext2spice extresist on`, under the kit's `sky130A.magicrc`) in a folder of its own under the run folder, and solves the resistance from the G pin to the gate terminals of the 24 active devices, all tied together, by nodal analysis over the extracted wire resistors. It uses the netlist reader's helpers and the Magic script of `studies/res_wiring/wiring.py`. It stops on a Magic failure, an unparsed netlist line, or a gate terminal that no wire resistor of G reaches. It empties the run folder first, but only a folder that an earlier run made.

## Result

The run on commit 430b4e9 gave the figures below, the same as a first run on the working tree before that commit.

| Case | Gate ends | By hand, distributed (Ω) | By hand, gate at the channel's middle (Ω) | Magic (Ω) |
|---|---|---|---|---|
| mos_n_w4_ends1 | 1 | 32.49 | 41.41 | 42.03 |
| mos_n_w4_ends2 | 2 | 12.51 | 21.43 | 22.08 |

By hand the second end takes the gate resistance from 32.49 to 12.51 Ω, and the distributed part alone from 17.85 to 4.46 Ω, a quarter. Magic shows only 42.03 to 22.08 Ω.

## How Magic treats the gate

Magic's `extresist` puts a device's gate terminal at the centre of its channel tile (`ResEachTile` in `resis/ResBasic.c` of Magic's source), and the channel tile takes poly's sheet resistance, because `allpolynonres` holds every FET type. In the extracted netlist each finger's gate terminal hangs on one resistor to each bar, 816.19 Ω to the top bar and 888.49 Ω to the bottom one. That is the run of poly to the bar's edge plus half the channel, W/2 of L-wide poly (642.67 Ω). So Magic's network holds the finger as a lump at its middle, R_w/2 from one end and R_w/4 from two, where the distributed finger gives R_w/3 and R_w/12. The middle column of the table is the hand figure with the gate lumped at the middle in that way, and Magic is within 0.65 Ω of it in both cases.

What is left comes from the metal, offset a little by the poly. Magic counts each finger's poly only up to the bar's edge, which is 0.08 µm short of our R_e (25.7 Ω less per finger), and adds an mcon (9.3 Ω) per finger and the straps. Magic puts the G port's node at the lower left corner of the pin box, which is the left end of the top strap, so the extraction feeds the strap from one end. The strap holds 3.87 Ω between its outer fingers, and with the current drawn evenly along it that adds a third of it, 1.29 Ω, with one gate end. Together that is 0.61 Ω of the 0.62 Ω difference with one gate end.

## Caveats

The kit's `nfet_01v8` models set `rgatemod = 0` in every bin, so a simulation of the extracted netlist sees Magic's figure as the only gate resistance. It overstates the distributed figure by 9.5 Ω with one gate end and with two, and shows the second end dividing the gate resistance by 1.9 where it divides it by 2.6. The distributed figure is the one that sets the gate's thermal noise, so Magic's is a pessimistic bound.

The hand figure leaves out the straps, the mcons and the bars' own poly, and counts R_e to the licon's near edge. A router wire that lands on the middle of the top strap would see less strap resistance than the extraction's corner port. The figures hold for `mos_n_w4` alone. A wider array with more fingers puts more of its gate resistance in the 0.32 µm straps and the end bars, which the hand figure leaves out.

No extraction output is kept in the project.
