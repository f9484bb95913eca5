# IIP3 of the LNA schematic under single changes

`levers.py` runs `benches/iip3.sp` on the LNA schematic at tt, ss_hot and ss_cold for the design and for four single changes of it (R_L3 8 % lower, M2 at 20 fingers, and the cascode gate at 0.8 and 0.6 VDD), and writes `levers.md`. Besides the intercept and the IM3 slope at RFOUT, it records two more nodes of the same run, X1 and C3 (the M3 cascode's source), and gives the intercept that each node's own tones and IM3 at -30 dBm would give, so that the M1 stage and the M3 path can be told apart. It reads the records with `islib/measure/iip3.py` and keeps the bench's slope out of the refusal, so that a lever that breaks the slope still shows its figure.

```
build/venv/bin/python studies/iip3_levers/levers.py build/iip3_levers -j 3
```

takes about 6 minutes on 3 jobs. `levers.md` names the commit it ran on, and `doc/lna_design.md` (Large-signal benches) quotes it.
