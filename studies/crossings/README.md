# The LNA schematic at the corner crossings

The specification's five corners pair slow transistors with high resistance and capacitance, and fast with low. `crossings.toml` includes the specification (`signoff/lna.limits.toml`) and adds the eight crossings that those pairs leave out, so that `signoff sim` runs our own benches on the schematic with the sign-off's model set-up:

| Crossing | Transistors | Resistors and capacitors | Temperature |
|---|---|---|---|
| `ss_lowrc_cold`, `ss_lowrc_hot` | ss | low | -40 and 125 °C |
| `ff_highrc_cold`, `ff_highrc_hot` | ff | high | -40 and 125 °C |
| `sf_cold`, `sf_hot` | sf | nominal | -40 and 125 °C |
| `fs_cold`, `fs_hot` | fs | nominal | -40 and 125 °C |

The supply stays at 1.8 V, the only supply that the specification names.

- `make crossings` empties the three run folders, runs `signoff sim studies/crossings/crossings.toml BENCH --schematic --samples 0` for the ac, noise and supply benches at the five corners and the eight crossings, and then `table.py`, which writes `crossings.md`: every small-signal row (gain, bandwidth, S11, NF, supply current) at every crossing with its margin to the limit, and for each row the worst corner, the worst crossing, the crossings that miss the row and those that hold it with no more margin than the worst corner. Those are kept as corners in `signoff/lna.toml`, so that every sign-off run holds them. `table.py` refuses a missing run, a missing crossing, a repeated or garbled figure.
- `shares.py build/crossings_shares -j 3` writes `shares.md`: each device's share of F - 1 at 0.2 GHz at the hot corners and hot crossings (the noise deck and reading of `studies/lna_attempts`), and S11 at the crossings kept as corners without and with the MiM plates of `studies/lna_attempts`.

Both generated files name the commit they ran on in their first line, and `doc/lna_design.md` (Crossings) quotes them. `tests/test_crossings.py` holds the table writer (worst picks in both orders, a crossing just past a limit, missing and garbled figures) and one committed figure, the gain and S11 at sf_hot, against a direct ngspice run of `benches/ac.sp` whose corner is composed file by file in the test. Both scripts run outside CI.
