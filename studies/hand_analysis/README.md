# Hand figures of the LNA at the budget point

`tables.py` builds the LNA's small-signal network (`islib.analysis.LnaPoint`) at each of the five corners from the plan's budget sizes and the device table of `studies/device_noise`, and writes every table of `doc/lna_analysis.md` into `tables.md`. That file is generated and says so in its first line, with the commit it ran on. `tests/test_hand_tables.py` runs the script on the committed device tables and holds the committed `tables.md` to it, so a change to `islib/analysis.py` or to the tables shows up as a failing test until the script is run again.

The point is built like this:

- Each device is the table's row at the budget's current density, taken to the budget's width and current (M1 3.8 mA in 164 and 76 µm, M2 and its sink 0.7 mA, M3's NMOS and cascode 7.5 mA, its PMOS 4.9 mA). At the other corners every current is scaled by the study's supply current at that corner over 12.3 mA at tt, and the same g_m/I_D is kept. The last table of `tables.md` repeats the comparison with the tt currents at every corner.
- R_F (260 Ω) and R_L3 (190 Ω) follow the res_high_po ratio of `passives.csv`, and every MiM capacitor follows the cap_mim_m3_1 ratio. Each coupling capacitor has its plate on the gate side at 12.4 aF/µm², and C_2's plate sits on S2.
- RFIN carries 0.2 pF for extraction in every figure, as the study's S11 did, and RFOUT the 100 fF load.

The gain is the least over 0.2 to 1 GHz (9 points in log), NF the greatest over the same points, and S11 the greatest over 0.1 to 1.5 GHz (15 points). R_in is the real part of Z_in at 0.5 GHz.

## Running

```
make hand-analysis
```

runs the device study first (about 10 s) and then this script (under a second). `build/venv/bin/python studies/hand_analysis/tables.py` runs this script alone on the committed device tables.
