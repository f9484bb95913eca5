# The LNA schematic, its NF attempts and the noise that the models leave out

`attempts.py` runs the LNA of `islib/lna.py` through our own benches (`benches/ac.sp`, `noise.sp` and `supply.sp`, with the corner header that `signoff` writes) at the five corners, and writes `attempts.md`. That file is generated and names the commit it ran on in its first line. `doc/lna_design.md` quotes it.

It holds:

- **design**: the `Lna` defaults. Per corner: least gain over 0.2 to 1 GHz, bandwidth, greatest S11 over 0.1 to 1.5 GHz, the same S11 with 0.2 pF more at RFIN, greatest NF over 0.2 to 1 GHz, supply current, RFOUT, and the drain currents of M1, M2 and the two M3 halves (one finger's current from the operating point, times the fingers).
- **Three NF attempts**, each of one kind: `m2_cancel` (twice the sink, so M2 runs nearer the cancellation condition), `m3_pmos` (the g_m split between the M3 halves moved to the PMOS) and `rf_high` (R_F raised from 203 to 236 Ω).
- **design_with_plates**: the design with each MiM capacitor's met3 plate loaded to VSS. The kit's cap_mim_m3_1 has no capacitance from its plate to substrate. Each plate's area is measured on the drawn cell (`islib.mim.draw`) and taken at 12.4 aF/µm², the area term alone of the kit's technology LEF, so the plates leave out the perimeter capacitance that Magic extracts (`doc/lna_design.md`, Input capacitance). The plates sit on the gate side of each input coupling, on X1 for C_F and on S2 for C_2, as `Lna.groups` connects them. The column "S11 with 0.2 pF" adds 0.2 pF at RFIN on top of the plates there.
- **The S11 and NF front**: R_F's segment length at 0.51 (the least that the res_high_po array takes), 0.65, 0.8 and 1.0 µm against M1 at 41/19 and 47/22 fingers, each with its plates, with the worst corner of S11, NF, gain and supply current.
- **Per-device shares of F - 1** at 0.2 GHz at ff_hot, the corner and frequency of the worst NF. One noise run with `pts_per_summary` keeps every generator; each device's total is added into its group (the prefix of its instance name in `cells/lna.spice`), and the groups must add up to F - 1 within 0.1 %, or the run is refused.
- **The noise that the kit's models leave out**, as two edits of the design's netlist:
  - every res_xhigh_po segment as a plain resistor of its tt value (the kit's body of res_xhigh_po is a behavioural element, which ngspice's .noise leaves noiseless);
  - each RF group's gate behind a plain resistor of its gate resistance by `islib.mos.gate_resistance` with Magic's poly figures (48.2 Ω/sq, 152 Ω per licon): M3's halves contacted at both ends, M1's at one end, as `InverterPair` is drawn today.

Ideal capacitors and resistors appear only in these study netlists, never in `cells/lna.spice`.

## Running

```
build/venv/bin/python studies/lna_attempts/attempts.py build/lna_attempts -j 6
```

takes about 3 minutes on 6 jobs, one ngspice thread each. `tests/test_lna_attempts.py` holds the two netlist edits, the plate areas and the reading of the generator table (a known split in both orders, a table whose generators miss the total, a generator outside the LNA, garbled and missing tables), but does not run the study.
