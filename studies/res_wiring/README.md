# Head wiring of the poly-resistor arrays

Every head of a `ResistorArray` segment, dummies included, is wired the same way. Its li runs 0.29 µm beyond the poly to one row of mcons, and met1 from that row runs out as far as the outermost met2 track at either end, so the met1 too is the same shape at every head. A via row lands the met1 on the head's own met2 piece, which is a series link or a terminal pin. Only the via's place along the met1 differs from head to head. The dummies reach the tap strips on met1 over their own heads only, and a met2 strap beyond the outermost bottom track joins the two taps and carries the VSS pin, so no VSS met1 lies over an active segment.

The links are on met2 rather than met1 because two links at one end often overlap without one holding the other (in `res_ratio` the top links join segments 1 and 3, 2 and 6, and 5 and 7). A met1 jog from an outer track would then cross an inner track's met1.

Before this change each head's li ran out to the head's own met1 track. li has about 100 times met1's sheet resistance (12.8 against 0.125 Ω/sq), so a head on a deeper track carried more wiring.

## Running it

From the project root, outside CI:

```
build/venv/bin/python studies/res_wiring/wiring.py build/res_wiring
```

The script draws the arrays below with the `islib` that Python finds, extracts each with Magic (`extresist all` with `ext2spice extresist on`, under the kit's `sky130A.magicrc`) in a folder of its own under the run folder, runs each array's netlist in ngspice, and prints Markdown tables. The wiring of a terminal is the resistance from its pin to the terminal node of the kit resistor in the extracted netlist, and that of a link is the resistance between the two resistor terminals it joins. Both are solved from the extracted wire resistors by nodal analysis. The script stops on a Magic or ngspice failure, an unparsed netlist line, a net that does not join its pin to exactly one resistor, or a hand figure out of range. It empties the run folder first, but only a folder that an earlier run made.

| Array | Device | W (µm) | Segment length (µm) | Segments | Row |
|---|---|---|---|---|---|
| res_ratio | res_high_po | 1.41 | 4 | 1, 2 and 4 | `D 3 2 3 1 3 2 3 D` |
| res_pair | res_high_po | 2.85 | 2 | 2 and 2 | `D 2 1 1 2 D` |
| res_one_035 | res_high_po | 0.35 | 4 | 1 | `1` |
| res_one_069 | res_high_po | 0.69 | 4 | 1 | `1` |

The figures for the former wiring come from the same script run on a worktree of b0ac36f, the last commit before the change:

```
git worktree add /tmp/res_head b0ac36f
PYTHONPATH=/tmp/res_head build/venv/bin/python studies/res_wiring/wiring.py build/res_wiring_head
git worktree remove /tmp/res_head
```

## Result

Both runs were first made on commit b0ac36f, the first on the working tree with the head-wiring change to `islib/resistor.py` and the second on the worktree of b0ac36f itself. The run on commit 17c2bcb, which holds the change, gave the same figures to the last digit.

| Array | Wire | Before (Ω) | After (Ω) |
|---|---|---|---|
| res_ratio | A1 | 51.01 | 42.54 |
| res_ratio | B1 | 41.03 | 42.54 |
| res_ratio | A2, B2 | 39.92 | 42.54 |
| res_ratio | A3, B3 | 39.92 | 42.54 |
| res_ratio | link of resistor 2 | 82.19 | 87.68 |
| res_ratio | links 1 to 3 of resistor 3 | 83.00, 80.79, 83.00 | 86.12, 86.12, 86.13 |
| res_pair | A1, B1, A2, B2 | 21.70 | 23.82 |
| res_pair | link of resistor 1 | 43.65 | 47.94 |
| res_pair | link of resistor 2 | 49.37 | 50.88 |
| res_one_035 | A, B | 122.03, 106.31 | 110.91, 110.91 |
| res_one_069 | A, B | 101.85, 86.12 | 90.73, 90.73 |

Every terminal now reads the same to 0.01 Ω. Every head gains a via row (1.5 Ω for three vias at 1.41 µm, 0.64 Ω for seven at 2.85 µm), which is the same at every head. The met1 from the mcon row to the via runs 0.275 µm to the first track and 0.4 µm more for each further track. At 1.41 µm that is 0.033 Ω on the first track and 0.048 Ω for each further one (0.014 and 0.020 Ω at 2.85 µm), against 5.2 Ω of li for each track in the former wiring.

The script also runs each array's netlist in ngspice at tt and 27 °C with 1 V across each resistor, which gives the resistance without wiring. The ratio error is the resistor's total with wiring over resistor 1's, against the ratio of their segment counts.

| Array | Resistor | Segments | Netlist at tt (Ω) | Wiring before (Ω) | Wiring after (Ω) | Ratio error before | Ratio error after |
|---|---|---|---|---|---|---|---|
| res_ratio | 1 | 1 | 1199.1 | 92.04 | 85.07 | | |
| res_ratio | 2 | 2 | 2398.2 | 162.04 | 172.75 | −0.85 % | +0.10 % |
| res_ratio | 3 | 4 | 4796.5 | 326.63 | 343.45 | −0.80 % | +0.06 % |
| res_pair | 1 | 2 | 742.1 | 87.04 | 95.58 | | |
| res_pair | 2 | 2 | 742.1 | 92.76 | 98.52 | +0.69 % | +0.35 % |

What is left comes from the met2 links. Resistor 2's link in `res_ratio` spans four segment pitches and resistor 3's span two. In `res_pair` the link of resistor 2 spans three pitches (9.18 µm of 0.26 µm met2, 4.4 Ω) against one for resistor 1, so resistor 2 reads 2.94 Ω more.

## Hand check

The script checks one figure by hand. For A1 of `res_ratio` the li runs 2.119 squares from the inner end of the slots to the middle of the mcon row (2.225 µm over 1.05 µm). With the kit's 12.8 Ω/sq, 152 Ω for each 0.17 µm licon (the two 0.19 × 2.0 µm slots hold the area of 26.3), 9.3 Ω for each of three mcons and 4.5 Ω for each of three vias, that gives 27.1 + 5.8 + 3.1 + 1.5 = 37.5 Ω. Magic reads 42.54 Ω, 13 % more. The script fails if the two differ by more than a factor of 1.4, so a factor of 2 either way is caught. The li is counted from the slots' inner end because the head's poly has several times li's sheet resistance and most of the current leaves it there.

## Caveats

Magic's figure also holds part of the head's poly. The single segments at 0.35 and 0.69 µm have the same li and one slot each, yet read 110.9 and 90.7 Ω. The kit's model counts the heads in its rcon, so the absolute figures count part of the head twice. Equal heads still read equal, and that is what the matching needs.

Magic's `extresist` divides the li into tiles and does not follow small changes of the li's length. In a trial on the working tree with the li and the mcon row of a single 1.41 µm segment drawn 0.1, 0.2 and 0.4 µm further out, the terminal read 0.7, 1.1 and 1.4 Ω less, where the hand figure grows by 1.2, 2.4 and 4.9 Ω. A move of 0.8 µm read 9.4 Ω more, close to the hand figure's 9.8 Ω. Differences of a few ohms between heads of unequal shape are therefore not resolved by this extraction. The former wiring's pair of 41.03 Ω on the shallowest track against 39.92 Ω on the next one is such a case.

No extraction output is kept in the project.
