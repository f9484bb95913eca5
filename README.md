# Islib

Islib is a Python library of layout primitives for SKY130, drawn with klayout.db, and the wide-band noise-cancelling LNA that will be built from them. Each cell is a frozen dataclass. A generator draws its GDS from the dataclass, and writers type its SPICE netlist and its LEF from the same dataclass. Make builds every view from source, and the sign-off command `signoff` judges DRC, LVS, extraction and the specification on what make has built.

The first cells are MOS finger arrays. The fingers share one diffusion strip at one poly pitch, with the gate strap on top, the drain strap under it, the source strap below the strip and the body rail with its tap at the bottom. Every strap is on met1 and carries its port label. One or more dummy fingers sit on the same strip at each end, so every active finger sees the same poly pitch and diffusion on both sides. A dummy's gate is contacted under the strip and tied to the body on li. Its inner diffusion is shared with the outer active finger, and every region further out is tied to the body. The nfet gets a ptap and the pfet an ntap inside its n-well.

A wide array can have its gate contacted at both ends of the fingers (`gate_ends=2`). The active fingers then run on down past the source strap to a second poly bar with one licon per finger under a bottom gate strap, and met1 bars 0.5 µm wide at both ends of the array, over the dummy regions, join the bottom strap to the top one, so the gate is one met1 ring round the drain and source straps. The body tap and rail move down below the bottom strap. The second end takes the gate resistance of `mos_n_w4` from 32.5 to 12.5 Ω by hand, and the fingers' distributed part alone from 17.9 to 4.5 Ω, a quarter (`studies/gate_resistance`, which also compares Magic's RC extraction). The licon (152 Ω) and the poly's run from the diffusion to each bar (0.62 µm up and 0.845 µm down, 199 and 272 Ω at L = 0.15 µm) stay in series with every finger, so they set most of the two-ended figure. A source on the body net runs down to the rail through the bottom strap's row, so two ends are refused where source and body are one net, as in a mirror, an inverter or a `dnw` ring.

A strip can carry more than one device. Regions on the source net run down on met1 to the source strap, or straight to the body rail where source and body are one net, and drains run up on met1 to their strap. A second drain net is strapped on met2, which the other net's met1 columns pass under. A drain on the gate net (a diode) runs up into the gate strap itself.

The current mirror is one such strip. Its input (A) and output (B) are built from one unit of an even number of fingers, so each unit starts and ends on the source and its drain regions are its own. The units follow a row from `islib.placement`, such as `D B B A B B D` for 1:4 common centroid, where D is a dummy. Sources, body and dummies sit on one rail (VSS for an nfet mirror, VDD for a pfet one), the input is diode-connected, and the output is strapped on met2. The same row feeds the netlist and the layout, and `check_pattern` holds it to its rule: equal centroids in x and y for common centroid, and for interdigitated no two units of the smaller device side by side with the larger device's runs at most one apart. An interdigitated row is also mirror-symmetric wherever the counts allow one, which is whenever they differ and are not both odd. The longer runs of the larger device are then handed out in mirrored pairs from the centre, so 2:5 becomes `D B B A B A B B D` with both centroids on the centre, and the check refuses a row whose centroids differ where a symmetric row exists. Equal counts and odd against odd have no such row. 3:5 becomes `D B A B B A B A B D`, whose centroids sit 0.27 of a unit apart, and 2:2 interdigitated alternates as `D B A B A D`. Use common centroid where that offset matters. A ratio that a pattern cannot hold exactly is refused rather than rounded, so 1:1 common centroid is refused with a pointer to 2:2.

The inverter pair puts the nfet strip at the bottom and the pfet strip, mirrored, above it. The two gate straps meet face to face in the middle, and met2 columns join the two drain straps across them. VSS runs along the bottom and VDD along the top, each over its own tap. With joined gates (`gates="joined"`, the default) the two poly bars and straps are one shape and the input is IN. With split gates each half keeps its own input, INN for the nfet and INP for the pfet, and the straps sit 0.64 µm apart centre to centre, which is what the npc round the two poly bars needs (npc.2). The LNA's M1 uses split gates because each gate is AC-coupled and biased on its own.

The poly-resistor array puts segments of one width and length side by side in one row, with dummy segments of the same size at both ends. Each segment is poly under the 66/13 marker, whose length is the `l` that Magic extracts, and each end holds a head of 0.19 × 2.0 µm contact slots (one slot at 0.35 and 0.69 µm wide, two at 1.41, four at 2.85 and eight at 5.73). The row is interdigitated and mirror-symmetric, so every resistor's centroid is the centre of the row. With the resistors numbered from 1, a 1:2:4 set becomes `D 3 2 3 1 3 2 3 D`. Only one resistor may have an odd count, and it takes the centre, so (1, 1) is refused with a pointer to (2, 2). Series links run on met2 tracks beyond the heads and alternate between the top and the bottom, and links that overlap take separate tracks. Every head, dummies included, is wired alike. Its li runs 0.29 µm beyond the poly to one row of mcons, met1 runs from there as far as the outermost track at that end, and a row of vias lands it on its own link or pin. li has about 100 times met1's sheet resistance, so a head that reached a deeper track through li would carry several ohms more than its neighbours (`studies/res_wiring`). The links are on met2 because two links at one end can overlap without one holding the other, and a met1 jog from an outer track would then cross an inner one. A p+ tap runs along each side of the row at 0.48 µm (poly.9). Each tap's met1 joins the heads of its own dummies, and a met2 strap beyond the outermost bottom track joins the two taps and carries the VSS pin, so no VSS met1 passes over an active segment. VSS is also the body of every segment. The netlist names the kit's subcircuit for the width, such as `sky130_fd_pr__res_high_po_1p41`, because that is the one Magic extracts, and gives it `l` alone.

A MiM capacitor is built from cap_mim_m3_1 units, each a capm plate over met3 whose top is contacted to met4 through via3 at a 1 µm pitch. A single capacitor puts all its units on one met3 plate under one met4 sheet, 0.84 µm apart (capm.2a), in the grid of rows and columns nearest to a square. A matched pair takes its row from `islib.placement` in common centroid, so 2:2 becomes `D B A A B D`, and a row of dummies above and below closes the ring. Each unit of a pair sits on a plate of its own, 2 µm from its neighbours, so that every plate stays 1.5 µm from any other capm (capm.11 as Magic checks it asks 1.34 µm). The channel above the row carries A's top plate on met4 and B's bottom plate on met2, and the channel below carries the other two. A bottom plate reaches its bus through a row of via2 in the plate's margin. The dummies' plates are joined into one met3 ring on VSS, and every dummy's top plate is tied down to it by via3 on its outer side, so each dummy is a shorted capacitor. The netlist puts the top plate first, which is the order that Magic extracts.

A guard ring is a closed tap band round a box, with tap, li and met1 drawn as one band and one row of licons and mcons along its centre line. The contacts are spread evenly along each side, no further apart than the ring's stated pitch and never closer than the mcon pitch (0.36 µm). A contact in a corner would fail licon.7 and li.5, so each side ends 0.36 µm before its last corner and starts at least 0.06 µm past its first (on a 0.29 µm ring, for licon.7), which keeps ct.2 between the two contacts at a corner. Where no even spread of a side fits between the two pitches, its first contact moves on from the corner by as much as the corner's gap allows. A `ptap` ring sits under psdm and an `ntap` ring under nsdm inside an n-well band at least 0.84 µm wide (nwell.1). A `dnw` ring draws the deep n-well under the whole box, an n-well band across its edge (1.03 µm inside and 0.40 µm outside, nwell.6 and nwell.5a) with an ntap ring on its net, and a ptap ring 0.13 µm inside the n-well (difftap.11) on the isolated p-well's own net. The ring cells put a MOS array inside each kind, 0.505 µm clear of the ring's hole so that the implants of one type keep their spacing, and join the array's body rail to the ring on met1. In `ring_ntap` one n-well covers the pfet and its ring. In `ring_dnw` the nfet's body is its source, S, which is also the net of the inner ptap ring, and the n-well ring is on VDD. Extraction gives a dummy whose diffusion and gate are all on S the whole diffusion of S, as it does for a mirror's rail, so the extracted junction area of S in `ring_dnw` reads high.

The PNP array holds nine pnp_05v5 devices of one emitter size, 0.68 or 3.40 µm square, in a 3 × 3 block with the single device in the centre and the eight round it, inside a ring of dummy devices. The grid comes from `islib.placement` in common centroid with `ring=True`, which adds full rows of dummies above and below, so the array reads `D D D D D`, `D B B B D`, `D B A B D`, `D B B B D`, `D D D D D` from the bottom up, and `check_pattern` holds both centroids on the centre. Each device is drawn as the kit's characterised device is drawn: a p+ emitter, an ntap base ring 0.345 µm outside it and 0.36 µm wide, and an n-well 0.18 µm beyond the ring (difftap.10), all under the PNP marker (82/44) that Magic needs to find the device. The model's base resistance assumes that geometry, so we keep it, although difftap.3 alone would allow a gap of 0.27 µm. The wells stand 1.27 µm apart (nwell.2a). A ptap mesh 1.01 µm wide fills the gaps 0.13 µm from every well (difftap.11) and joins a 0.5 µm ptap ring round the array, and mesh and ring together are the collector of every device, on VSS. The eight emitters are joined on met2 by a square loop through their centres, which leaves the array at the bottom. The centre emitter leaves to the left on met3 over the loop, and the nine base rings are joined on met3 from two vias on the top side of each ring and leave to the right. A dummy's emitter, base ring and the mesh beside it are one met1 sheet on VSS, so each dummy has emitter, base and collector on one net. The cell states its collector ring and all 25 base rings to the ring check.

A cell built from other cells is an assembly. It places library cells as child instances, which keep their library names in the GDS, and the router draws the nets between them. Its netlist carries each part's subcircuit and then its own, which instantiates them. Each net comes with its terminals, which are pin boxes of the children, and with its DC current at the worst corner. An assembly may also take met4 pads in its top cell (`islib.assembly.place_and_route`, which returns the routes too): a pad joins the link of its name, or else the part pin that carries the port of its name, and the port moves onto the pad. A wire is max(minimum width, I/J) wide, rounded up to 10 nm, where J is the limit of the kit's technology LEF (DCCURRENTDENSITY AVERAGE in `sky130_fd_sc_hd__nom.tlef`, read at run time) divided by 3.1. The LEF states its limits at a 90 °C junction, and Black's equation with E_a = 0.8 eV and a current exponent of 2 gives 3.08 from there to 125 °C. That leaves 0.90 mA/µm on met1 and met2 and 2.19 mA/µm on met3 and met4, so 2 mA takes 2.22 µm of met1. Each via is a square array of at least I/I_cut cuts (0.094 mA per via cut and 0.155 mA per via2 or via3 cut), on a pad as wide as the wider of its two wires and at least as large as the cuts' enclosure and the metals' least area need.

The router runs A* on one 0.1 µm grid that the four layers share. met1 and met3 run only in x and met2 and met4 only in y, a step costs one pitch and a via ten. Every metal shape already drawn belongs to the net whose terminal it reaches, through vias if need be, or to no net. Everything that is not the net's own is an obstacle grown by half the wire plus the kit's spacing, which is 0.28 µm on met1 and met2 and 0.40 µm on met3 and met4 beside metal over 3 µm wide. The wide spacing is taken from the other nets' metal merged, so a narrow strap that a wide route has merged into is wide where the merge makes it so. MiM plates keep met3 1.34 µm away (capm.11), and every plate (its met3 with the capm on it) keeps the wires of every net but its own two 0.4 µm away on met1 to met4 (m3.3d), so that no wire runs under a plate, where Magic counts 82 aF/µm from a 0.14 µm met2 wire. A wire may run into its own net's metal, or pass it at the spacing, but never run along it any closer, because the gap would be a notch. Where a wire overlaps its own metal near an edge or runs beside it, the merged metal is checked with klayout.db as the two decks check it: edges of metal over 3 µm wide keep the wide spacing from every other edge, the metal within that spacing of it keeps it too (Magic's met1.3a, which catches small jogs), other edges keep the plain spacing, and no hole is smaller than the kit allows (m1.7). Each via keeps its pads and cuts clear of the via that the path last came through: the search carries that via's layer and the steps run since, and a run never turns back. A wire lands on a terminal by overlapping its box along each axis by the wire's width, or by the box's where that is less, short of one grid pitch at most, so the current enters through the full wire and a thin strap is covered across its whole width. Among points of equal estimated cost the search takes the one nearest the goal, so it runs toward the goal instead of filling the box between the terminals: a net 120 µm apart in x and y expands about 6,000 points, where the search stopped at the limit of 4,000,000 before. The limit is a count of points. Nets are routed in order of falling current and then by name, so the order in which they are given does not matter. A net with several terminals grows from its first terminal to the nearest one not yet reached. Nothing is drawn until every net has its route, and a net that cannot be routed raises an error that names the net and the terminal, either one with no free point for its wire or one that no path reaches.

The router does not rip up a route to make room for a later net, so a wide net routed first can shut a narrow one out. It keeps a wire of a MiM plate's own net from the capacitor only where the wire does not join the plate, and a plate's top net may run on met1 or met2 under its own bottom plate. A route that makes its own metal over 3 µm wide by merging keeps only the plain spacing from other metal already there (`tests/test_route_rules.py`, a listed miss). A pin hemmed in at the spacing on its own layer, such as A1 of `res_ratio`, cannot be reached, because met2 runs only vertically and no via pad fits on it. A wire must overlap a terminal by a minimum width, so a strap under 0.24 µm wide whose centre line falls between grid points has no landing for a 0.14 µm wire, and the error says so. The sign-off's DRC is the check on the routes, `studies/sweep` takes the router to the edges of its limits, and `studies/route_probe` puts it on small adversarial layouts.

`tests/test_route.py` builds small layouts in memory (`tests/cases/route_layouts.py`) and checks the width steps, the routing order with the currents given both ways round, the spacing kept from foreign walls, refused and unroutable inputs, the via arrays against their hand-counted cuts, and `route_demo` itself, with a connectivity check of its own that joins merged metal through the cuts. `tests/test_route_rules.py` holds the via rule and the merged-metal check to their limits (pads that abut or keep the spacing, one grid step either side, the cut distance of one via layer, slivers, metal made wide by merging, a slot closed into a hole and a thin strap off the grid), and routes short hops between met2 strips, whose drawn metal it checks for gaps under the spacing.

The netlist lists every finger as its own kit device in drawing order, dummies included, with the diffusion area and perimeter that each finger shares. A perimeter runs round its whole region, gate edge included, because the kit's models set `permod = 1` and subtract the gate width themselves. The dummies' outer diffusion is on the body rather than on the finger's net because Magic gives a device whose source and drain are one net the whole net's diffusion on top of every other device's share, which would inflate that net's capacitance in the extracted netlist.

## Set-up

```
make          # virtual environment, GDS, netlists and LEF
make check    # pytest, the ring check, then the whole sign-off run
```

`make update-views` replaces the committed netlists and LEF in `cells/` and `lef/` with freshly built ones. Commit them with the generator change that made them, because the sign-off run holds the committed views to the built ones.

## Tools

| Tool | Use |
|---|---|
| Python 3.11 or later, with klayout and pytest from PyPI | generators, writers and tests, in `build/venv` |
| sky130A under `$PDK_ROOT` | layers, rules, device models, DRC and LVS set-up |
| Magic 8.3.629, Netgen 1.5.321, KLayout 0.30.8, ngspice 45 | used by the sign-off run, which was tested with these builds |
| `signoff` | the sign-off command, configured by `signoff/lna.toml` |

Every package is served under the name given here. `signoff` is a required tool, and a design is signed off only when the last line of `signoff run signoff/lna.toml` reads SIGNOFF PASS. Until every part is built the run ends in SIGNOFF OPEN, and `signoff/pending` lists what is still open with its reason.

Our own ngspice runs set the kit up as the sign-off does: a `.spiceinit` with `set ngbehavior=hsa` in the run folder, and models from `$PDK_ROOT`. Without hsa ngspice picks a multi-finger device's model bin by its total width instead of its finger width.

## Cells

| Cell | Device | Fingers | Multiplier | W per finger | L | Dummies per end |
|---|---|---|---|---|---|---|
| `mos_n` | nfet_01v8 | 8 | 1 | 2 µm | 0.15 µm | 1 |
| `mos_p` | pfet_01v8 | 8 | 1 | 2 µm | 0.15 µm | 1 |
| `mos_n_l030` | nfet_01v8 | 4 | 1 | 5 µm | 0.3 µm | 1 |
| `mos_p_l030` | pfet_01v8 | 4 | 1 | 5 µm | 0.3 µm | 1 |
| `mos_n_m2` | nfet_01v8 | 3 | 2 | 2 µm | 0.15 µm | 1 |
| `mos_p_f3` | pfet_01v8 | 3 | 1 | 1 µm | 0.15 µm | 2 |
| `mos_n_w4` | nfet_01v8 | 24 | 1 | 4 µm | 0.15 µm | 1 |

| Cell | nfet | pfet | L | Gates |
|---|---|---|---|---|
| `inverter` | 2 fingers of 1 µm | 2 fingers of 2 µm | 0.15 µm | joined |
| `inverter_m1` | 41 fingers of 4 µm (164 µm) | 19 fingers of 4 µm (76 µm) | 0.15 µm | split |

| Cell | Device | Ratio | Pattern | Row | Unit | L |
|---|---|---|---|---|---|---|
| `mirror_n` | nfet_01v8 | 1:4 | common centroid | `D B B A B B D` | 2 fingers of 2 µm | 1 µm |
| `mirror_p` | pfet_01v8 | 1:2 | interdigitated | `D B A B D` | 2 fingers of 2 µm | 1 µm |

| Cell | Device | Segments | W | Segment length | Row | R at tt |
|---|---|---|---|---|---|---|
| `res_ratio` | res_high_po | 1, 2 and 4 | 1.41 µm | 4 µm | `D 3 2 3 1 3 2 3 D` | 1.20, 2.40 and 4.80 kΩ |
| `res_bias` | res_xhigh_po | 2 | 0.69 µm | 3.3 µm | `D 1 1 D` | 20.8 kΩ |

| Cell | Capacitors | Unit | Layout | C at tt |
|---|---|---|---|---|
| `mim_array` | a matched pair, 2 units each | 10 × 10 µm | `D B A A B D` in a ring of 14 dummies | 0.41 pF each |
| `mim_dcblock` | one capacitor of 60 units | 22.2 × 22.2 µm | 6 rows of 10 on one plate | 60.0 pF |

| Cell | Ring | Inside | Nets | Tap rings | Size |
|---|---|---|---|---|---|
| `ring_ptap` | ptap | nfet, 4 fingers of 2 µm, L 0.15 µm | body and ring on VSS | 40 contacts on VSS | 4.96 × 5.91 µm |
| `ring_ntap` | ntap | pfet, 4 fingers of 2 µm, L 0.15 µm, in the ring's n-well | body and ring on VDD | 42 contacts on VDD | 5.37 × 6.26 µm |
| `ring_dnw` | dnw | nfet, 4 fingers of 2 µm, L 0.15 µm, in the isolated p-well | body on S, n-well ring on VDD | 40 contacts on S, 56 on VDD | 7.83 × 8.72 µm |

| Cell | Device | Emitter | Devices | Size |
|---|---|---|---|---|
| `pnp_1x8` | pnp_05v5_W0p68L0p68 | 0.68 × 0.68 µm | 1 and 8 in a ring of 16 dummies | 18.84 × 18.84 µm |
| `pnp_1x8_w340` | pnp_05v5_W3p40L3p40 | 3.40 × 3.40 µm | 1 and 8 in a ring of 16 dummies | 32.44 × 32.44 µm |

| Cell | Parts | Routed nets | Ports | Size |
|---|---|---|---|---|
| `route_demo` | `mirror_n` at (0, 0) and `res_ratio` at (22, 0) µm | VSS at 2.0 mA, IN at 0.4 mA | REF, OUT, VSS, A2, B2, A3, B3 | 38.16 × 12.36 µm |

The sizes come from the GDS built on commit 973d0d8 (the PNP arrays' on commit 430b4e9) and the contact counts from `islib.ring.contact_centres` on the same commit. `tests/test_ring_params.py` counts the contacts of `ring_ptap` by hand (9 and 11 a side).

The MOS cells have ports D, G, S and B, the inverters IN (or INN and INP), OUT, VDD and VSS, and the mirrors IN, OUT and their rail. A resistor array has A and B for each resistor (A1, B1, A2 and so on where there are several) and VSS, all on met2. A MiM pair has TOPA, BOTA, TOPB, BOTB and VSS for its dummies, and a single capacitor TOP and BOT. The ring cells have D, G and S on the array's met1 straps inside the ring, and the ring's net on met1 in the middle of its lower side. A PNP array has E1 on met3 at its left edge, E8 on met2 at its lower edge, B on met3 at its right edge and VSS on the collector ring's met1 in the middle of its lower side. Every ring is 0.29 µm wide with a pitch of 0.5 µm. `route_demo` is the router's test cell. R1 of `res_ratio` feeds the mirror's input from REF, so IN carries the 0.4 mA reference, OUT sinks 1.6 mA at the 1:4 ratio and VSS returns 2.0 mA. Its VSS route is one 2.22 µm met1 wire from the mirror's rail to a 6 × 6 via array (22 cuts needed) on the resistor array's VSS strap, and IN runs 0.45 µm wide on met1 and met2 and 0.30 µm on met3, with 3 × 3 and 2 × 2 arrays (5 and 3 cuts needed). `tests/test_route.py` holds these widths and cut counts on the cell as built. Note that the straps inside `mirror_n` and `res_ratio` are 0.26 to 0.32 µm wide, which holds 0.23 to 0.29 mA by the same limit, so the cell tests the router's wires and not the parts' own straps. R2 and R3 are brought out as ports. `inverter_m1` is the LNA's M1 at the size of the plan's budget table (NMOS 164/0.15 µm, PMOS 76/0.15 µm), in 4 µm fingers to keep the gate resistance low. `inverter` keeps joined gates, because the crystal-oscillator core of the next release reuses it. The 0.3 µm cells use the length planned for M2 and M3 of the LNA. The multiplier repeats the finger set in the same row, so `mos_n_m2` has six active fingers. `mos_p_f3` has an odd finger count, so its right-hand dummies sit beside a drain region. `mos_n_w4` has its gate strapped at both ends.

The `Mos` dataclass takes W from 0.42 µm (difftap.2, although the nfet's model bins start at 0.36 µm) to 10 µm, L from 0.15 to 20 µm, 1 to 200 fingers, a multiplier of 1 to 64, 1 to 4 dummies per end and the gate contacted at one end or both (`gate_ends` of 1 or 2). Wider fingers fail Magic's latch-up rule, because the body tap runs along one side only. The `InverterPair` dataclass takes an nfet and a pfet `Mos` of one kit and `gates` as `joined` or `split`. The `Mirror` dataclass takes the same W and L, 2 to 32 fingers per unit (even only), 1 to 64 units for each side of the ratio, either pattern and 1 to 4 dummies per end. The `ResistorArray` dataclass takes res_high_po or res_xhigh_po at the kit's five widths, segments of 0.51 to 50 µm, 1 to 4 resistors of 1 to 16 segments and 0 to 4 dummies per end. A 0.5 µm segment fails Magic's check, which reads the body as the marker less 0.08 µm at each end and wants it 0.35 µm long or more. The `MimArray` dataclass takes units of 2 to 30 µm a side, which is the range of the kit's own generator, and 1 to 64 units per capacitor. A pair must have a common centroid, so 1:1 is refused with a pointer to 2:2. The `Ring` dataclass takes a kind (`ptap`, `ntap` or `dnw`), the inner box in µm (1 to 1000 µm a side), a width of 0.29 to 1.0 µm in steps of 10 nm (which keeps the centre line on the grid), a pitch of 0.5 to 2.0 µm, the net, and for `dnw` the body net of the p-well. Under a pitch of 0.5 µm some side lengths take no even spread of contacts between the mcon pitch and the stated pitch, and `tests/test_ring_params.py` runs every side length on the grid up to 12 µm at 0.5 µm and beside it. The `GuardedMos` dataclass takes a `Mos` and the kind of ring, an nfet for `ptap` and `dnw` and a pfet for `ntap`, and the ring's width and pitch. The `PnpArray` dataclass takes the emitter size (0.68 or 3.4 µm, the kit's two devices), the ratio, which must be 1:8, and one or two rings of dummies.

The resistance in the table comes from the ngspice run of `tests/test_resistor.py` at tt and 27 °C, which holds it within 15 % of the kit's figures by hand (230 Ω per µm plus 255 Ω for the heads of a 1.41 µm res_high_po segment, 2000 Ω per square plus 404 Ω for a 0.69 µm res_xhigh_po one). The capacitance in the table is the kit's typical 2.0 fF/µm² and 0.19 fF/µm on each unit's plate, 25 nm smaller than drawn as the model takes it, and `tests/test_mim.py` holds the netlists to that hand value in an ngspice AC run. `mim_dcblock` takes 31,910 µm² in the sign-off run's area figure. It stays in the library as the test of a large single capacitor, although the LNA now couples each input path through a capacitor of its own.

The extraction in the sign-off run on commit 0733887 adds 2.67 pF of wiring between TOP and BOT of `mim_dcblock`, which is 4.5 % of its 60 pF. Magic counts the met4 sheet's overlap with met3 through the capm (0.084 fF/µm² over 31,500 µm²), although the capm shields it in silicon, so every extracted MiM capacitor reads 4 to 5 % high, and the LNA's capacitors must be sized with that in mind. A met4 comb over the via3 columns in place of the full cover raised the figure to 3.22 pF in a trial extraction, because Magic also counts the fringe of every strip's edge, so the top plate stays fully covered. In the same sign-off extraction the wiring adds 20.4 fF across A and 20.3 fF across B of `mim_array`, and the top plates see 10.2 and 11.0 fF to the dummies' VSS, because B's units sit beside the end dummies.

## The LNA schematic

`islib/lna.py` holds the noise-cancelling LNA: the `Lna` dataclass with every size and value, and its schematic built from library cells into `cells/lna.spice` (generated; `make update-views` writes it with the other views). Every device is the kit's: nfet_01v8, pfet_01v8, res_high_po, res_xhigh_po and cap_mim_m3_1, each repeated segment or unit its own instance.

| Port | Direction | Description |
|---|---|---|
| RFIN | input | the specification's 50 Ω source, connected directly; the pin sits at 0 V DC and draws no DC current, because every path into the amplifier goes through a MiM capacitor |
| RFOUT | output | DC-coupled; every figure is for a load of 100 fF to VSS, and a resistive load such as 50 Ω takes most of the gain |
| IBIAS | input | reference current for the M1 and M3 bias legs, 50 µA flowing into the pin, into an NMOS diode |
| IB2 | input | reference current for M2 and its gate bias, 25 µA flowing into the pin, into an NMOS diode |
| VDD | supply | 1.8 V |
| VSS | ground | also the substrate tie |

The reference currents of every figure are constant over process, temperature and supply. A reference that rises with temperature, such as a PTAT current, raises every bias leg with it and takes the supply current over its limit at the hot corners. The inner nets X1, S2 and VG2 are read by the benches as `xdut.x1`, `xdut.s2` and `xdut.vg2`.

`benches/ac.sp`, `benches/noise.sp`, `benches/supply.sp`, `benches/iip3.sp` (two tones), `benches/p1db.sp` (compression) and `benches/null.sp` (the cancellation null against IB2) put the specification's source, an EMF behind 50 Ω, straight into RFIN; the noise bench's source resistor is noiseless, and `islib/measure/` adds the 290 K source. `signoff/lna.toml` holds the cell `lna` on its schematic (`layout = ""`) with these benches until the layout exists, so `signoff sim signoff/lna.toml ac --schematic` runs the rows at the five corners of the specification and at ff_highrc_cold and ff_highrc_hot, two crossings of fast transistors with high passives that hold S11 with less margin than any of those corners. `make crossings` runs the eight crossings that the specification's corners leave out (`studies/crossings`). `doc/lna_design.md` gives the sizes, the operating point, the input and noise budgets, the corner table, the NF attempts, the crossings, the large-signal and null tables and the mismatch spread, each with the run that made it. `make mc N=300` runs more mismatch samples of the noise and null benches at tt. On the schematic every binding row is met except NF (5.19 dB at ff_hot), NF under mismatch (2 samples of 30 over 4 dB) and IIP3 (-10.98 dBm at ss_hot), which stay on `signoff/pending`.

## Mirror ratio over the output window

Each mirror is held to its ratio over the output window that the LNA will give it, not only where OUT sits at V(IN). An NMOS mirror sinks the M2 source at S2 (about 0.4 V) and feeds PMOS diodes, whose gates sit at 0.44 to 1.01 V over the corners in single-finger kit runs, so its window is 0.3 to 1.2 V from OUT to VSS. A PMOS mirror feeds NMOS diodes (0.66 to 0.90 V) and the M2 replica stack, whose top is VG2 (about 1.17 to 1.36 V), so its window is 0.4 to 1.4 V. `islib/measure/mirror.py` takes the swept output and gives the ratio error at each point, the worst point and the output resistance from a straight-line fit over the window.

The ratio must hold within ±8 % of B/A everywhere in the window. At ff_hot a bias current 8 % low lowers the g_m of M3's NMOS by 4.6 % (0.39 dB of the 0.4 dB of gain margin in the plan's budget table), and 8 % high on M3's 7.5 mA takes the 0.6 mA of supply-current margin, so 8 % is the most that either row can take. Note that a bias leg may pass through two mirrors and a replica, whose errors add, and no limit is set per leg yet.

`tests/test_netlist_sim.py` feeds 10 µA into IN and sweeps OUT over the window in 50 mV steps at tt, ss_hot and ff_cold. The figures below come from those decks on commit b0ac36f. The fitted output resistance of `mirror_n` at tt is within 8 % of a second run, in which one kit finger at the same V_GS and mid-window V_DS gives 1/g_ds shared by the eight output fingers (258.6 kΩ). The fit is an average over a curved characteristic, which runs locally from 118 kΩ at 0.3 V to 330 kΩ at 1.2 V.

| Cell | Window | Worst at tt | Worst at ss_hot | Worst at ff_cold | Output resistance at tt |
|---|---|---|---|---|---|
| `mirror_n` | 0.3 to 1.2 V | -5.9 % at 0.3 V | -5.9 % at 0.3 V | -6.2 % at 0.3 V | 238 kΩ |
| `mirror_p` | 0.4 to 1.4 V | -3.4 % at 1.4 V | -3.5 % at 1.4 V | -3.5 % at 1.4 V | 1.45 MΩ |

The null bench's sweep to four times IB2 will push VG2 above 1.4 V, outside this window, where a unit of `mirror_p`'s size falls 10 to 18 % at 1.6 V in an exploratory run. The LNA's PMOS mirror must therefore run at a lower current density than `mirror_p`, as the plan asks.

## PNP ΔV_BE

`tests/test_pnp.py` feeds 1 µA into E1 and into E8 of each PNP array's netlist at tt and 27 °C, with B and VSS at 0 V, and reads V(E1) - V(E8). By hand the figure is (kT/q)·ln 8 = 53.78 mV, and the test holds it within 2 mV. A swapped ratio reads negative and fails. A second case holds it within 2 mV of n_F·(kT/q)·ln 8, with the emission coefficient n_F read from the kit's model file.

| Cell | ΔV_BE | against (kT/q)·ln 8 | n_F | against n_F·(kT/q)·ln 8 |
|---|---|---|---|---|
| `pnp_1x8` | 56.70 mV | +2.91 mV | 1.028 | +1.41 mV |
| `pnp_1x8_w340` | 54.42 mV | +0.64 mV | 1.0009 | +0.59 mV |

The figures come from that test's deck run on commit 430b4e9. `pnp_1x8` misses the 2 mV bound, and the case stays in as a listed miss (`islib:miss:pnp_1x8_dvbe` in `signoff/pending`). The kit's model of the 0.68 µm device has n_F = 1.028, which alone puts its ΔV_BE 1.51 mV above (kT/q)·ln 8. Most of the rest comes from the single device, which runs at eight times the current density of each of the eight. In a one-off run on a copy of the model outside the project, at the same 1 µA, setting IKF (33 µA) out of reach took 0.73 mV off, then RE (219 Ω) 0.19 mV and ISE 0.09 mV, and 0.40 mV was left that we have not traced. A PTAT cell built on the 0.68 µm array must take its slope from the model, not from the ideal figure.

## Guard-ring check

`make check-rings`, which `make check` runs after pytest, reads the built GDS of every cell that states rings and checks each ring with klayout.db (`islib/checks/rings.py`). The tap must cover the whole stated band as one shape with a hole, under its own implant and never the other, an ntap in n-well and a ptap clear of it. Tap under poly counts as missing, because poly blocks the implant there. Licons on the tap under li and mcons under li and met1 must leave no gap along the centre line wider than the stated pitch. The tap is not counted as a conductor, so every contact must land on one piece of metal, and that metal must carry a label (or pin text) of the ring's own net and of no other. Only labels placed in the checked cell itself count, so a placed part's own pin labels neither tie a ring nor short it, and a ring whose net is labelled only inside a child cell is not tied. Metal joins from li up to met4 through every cut between, and `tests/test_rings.py` holds rings tied only through via and via2. `tests/test_ring_rules.py` measures every geometry that a rule sets in the ring and resistor generators on freshly drawn layouts against the rule value of `islib/tech.py`, and moves each rule by one grid step to show that the hold fails. A `dnw` ring also needs the deep n-well under the box inside its ntap ring and a closed n-well ring over the deep well's edge, reaching 0.40 µm beyond it and leaving its hole 1.03 µm inside it. The check's own table names the instance groups that must sit inside the hole of a ring that passes, clear of its tap: the LNA's core (M1, M2, M3 and R_F) and its bias mirror (MB), found at any depth by the names of the instances' cells. Until the LNA exists the groups are checked only on the test layouts of `tests/test_rings.py` (`tests/cases/ring_layouts.py`), and `signoff/pending` keeps that open. A file that does not start with a GDS header or is not at a 1 nm database unit, a missing file, a group member that is not in the layout or has no shapes, and a cell with nothing stated all fail. `tests/test_ring_probes.py` holds 37 probe layouts, broken rings that must fail and good ones that must pass, among them a metal island tied only through the tap, a VDD route across a VSS ring, a ptap in n-well and a member nested one cell down.

## Planted faults

Each fault is a patch in `tests/faults/` whose first lines say that it is a deliberate test bug. The faults check of the sign-off run applies a `[[fault]]` entry's patch to a copy of the project, rebuilds the GDS there and expects the named check to fail. A fault that guards one of our own tests is applied by that test, which runs the guarding cases on the copy in a subprocess.

| Fault | Patch | Caught by |
|---|---|---|
| `mim_spacing_cut` | draws the units of a single MiM capacitor 0.80 µm apart, 40 nm under capm.2a | drc, as capm.2a on `mim_dcblock` |
| `ring_gap` | leaves out the right-hand side of every band that a guard ring draws | `make check-rings`, whose message names the gap in each ring cell |
| `route_not_derated` | takes the technology LEF's current limits as they stand at 90 °C, without the 3.1 for 125 °C, so routed wires come out about a third as wide | `tests/test_route.py`, as the widths of `route_demo`'s wires |
| `licon_space_raised` | raises licon.2 in `islib/tech.py` from 0.17 to 0.19 µm | `tests/test_rules.py`, as licon.2 against the KLayout deck and as short licon columns in `tests/test_mos_layout.py` |

## Rule values

Every rule value in `islib/tech.py` is held to the kit's own decks at test time. `tests/test_rules.py` reads the KLayout deck (sky130A_mr.drc) and the drc section of Magic's tech file from `$PDK_ROOT`, and each rule must equal the deck's value, or be stricter with its reason written beside it. Only capm.11 is stricter than the KLayout deck, because Magic asks 1.34 µm. A rule that neither deck states, such as the implant enclosures and the precision-resistor slots, is marked "periphery rules only" and comes from the SkyWater SKY130 periphery rules, section Periphery rules. A new rule that is neither mapped to a deck nor marked fails the test. The widths, spacings, wide-metal spacings and least areas of met1 to met4 that the router uses are held to both decks, the areas as KLayout's `with_area` range and Magic's `area` statement.

`tests/test_mos_layout.py` counts the licons and mcons in every diffusion contact column of the MOS, mirror and inverter cells and of probes from 0.42 to 10 µm, against the count that the decks' cut size, spacing and enclosure allow. A column holds licon.5a (0.04 µm) along its length, because the diffusion meets licon.5c beside it, and its mcons fill the whole li, which reaches li.5 past the licons. The dummy-gate contacts under the strip sit low enough to keep li.3 from the column's li. A 4 µm finger holds 12 licons and 11 mcons per column.

## Layout

| Path | Contents |
|---|---|
| `islib/` | dataclasses, generators, netlist and LEF writers, `tech.py` with layers and rule values, `current.py` with the current-density limits, `route.py` with the router, `assembly.py` with cells built from cells, `cells.py` with the one list of cells, `checks/rings.py` with the guard-ring check, `measure/` with the measurements, `analysis.py` with the hand analysis of the LNA, `lna.py` with the LNA schematic |
| `cells/`, `lef/` | committed netlists and LEF, generated |
| `signoff/` | sign-off configuration, the specification copied from the lock, and `pending` |
| `tests/` | pytest cases, which build their inputs in temporary folders |
| `doc/` | the design review table, the hand analysis of the LNA (`lna_analysis.md`) and the LNA schematic's design (`lna_design.md`) |
| `benches/` | the LNA's ngspice benches, which `signoff/lna.toml` runs |
| `studies/` | short studies run outside CI: `sweep` (DRC and LVS at the edges of the limits of every cell dataclass), `junctions` (the netlist's junction capacitance against Magic's extraction), `res_wiring` (the wiring resistance of every resistor terminal from Magic's RC extraction), `route_probe` (the router on small adversarial layouts), `gate_resistance` (the gate resistance of a two-ended MOS array by hand and from Magic's RC extraction), `device_noise` (γ, flicker noise and small-signal figures of single kit devices at the LNA's current densities, in committed tables), `hand_analysis` (the hand figures of the LNA at the plan's budget point, from those tables), `lna_attempts` (the LNA schematic at the five corners, its NF attempts, the S11 and NF front, the MiM plates and the noise that the kit's models leave out), `crossings` (the LNA schematic at the crossings of transistor and passive corners, `make crossings`), `iip3_levers` (IIP3 under single changes of the design) and `review2` (device runs for the second design review) |
