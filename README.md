# Islib

Islib is a Python library of layout primitives for SKY130, drawn with klayout.db, and the wide-band noise-cancelling LNA that will be built from them. Each cell is a frozen dataclass. A generator draws its GDS from the dataclass, and writers type its SPICE netlist and its LEF from the same dataclass. Make builds every view from source, and the sign-off command `signoff` judges DRC, LVS, extraction and the specification on what make has built.

The first cells are MOS finger arrays. The fingers share one diffusion strip, with the gate strap on top, the drain strap under it, the source strap below the strip and the body rail with its tap at the bottom. Every strap is on met1 and carries its port label. One or more dummy fingers sit on their own diffusion at each end, with gate, source, drain and body all on the body rail. The netlist lists the dummies too, each with all four terminals on B, so layout and schematic carry the same devices. The nfet gets a ptap and the pfet an ntap inside its n-well.

## Set-up

```
make          # virtual environment, GDS, netlists and LEF
make check    # pytest, then the whole sign-off run
```

`make update-views` copies the freshly built netlists and LEF over the committed ones in `cells/` and `lef/`. Commit them with the generator change that made them, because the sign-off run holds the committed views to the built ones.

## Tools

| Tool | Use |
|---|---|
| Python 3.11 or later, with klayout, numpy and pytest from PyPI | generators, writers and tests, in `build/venv` |
| sky130A under `$PDK_ROOT` | layers, rules, device models, DRC and LVS set-up |
| Magic, Netgen, KLayout, ngspice 45 | used by the sign-off run |
| `signoff` | the sign-off command, configured by `signoff/lna.toml` |

Every package is served under the name given here. `signoff` is a required tool, and a design is signed off only when the last line of `signoff run signoff/lna.toml` reads SIGNOFF PASS. Until every part is built the run ends in SIGNOFF OPEN, and `signoff/pending` lists what is still open with its reason.

## Cells

| Cell | Device | Fingers | W per finger | L |
|---|---|---|---|---|
| `mos_n` | nfet_01v8 | 8 | 2 µm | 0.15 µm |
| `mos_p` | pfet_01v8 | 8 | 2 µm | 0.15 µm |
| `mos_n_l030` | nfet_01v8 | 4 | 5 µm | 0.3 µm |
| `mos_p_l030` | pfet_01v8 | 4 | 5 µm | 0.3 µm |

Each has one dummy finger at each end and ports D, G, S and B. The 0.3 µm cells use the length planned for M2 and M3 of the LNA.

## Layout

| Path | Contents |
|---|---|
| `islib/` | dataclasses, generators, netlist and LEF writers, `tech.py` with layers and rule values |
| `cells/`, `lef/` | committed netlists and LEF, generated |
| `signoff/` | sign-off configuration, the specification copied from the lock, and `pending` |
| `tests/` | pytest cases; `tests/cases/` holds inputs we write, `tests/fixtures/` files from elsewhere |
| `doc/` | the design review table |
| `studies/` | short studies run outside CI: `mos_sweep` (DRC and LVS at the edges of the Mos limits) and `review2` (device runs for the second design review) |
