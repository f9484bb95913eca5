# Hand analysis of the LNA

The LNA cancels M1's channel noise at RFOUT by adding two copies of it with opposite signs. The M2 path takes it from X1, and the M3 path takes it from the input after the R_F–R_A divider. What is left for the NF row is R_F, M2 and its sink, M3 and R_L3, and whatever part of M1 the two paths do not cancel. `islib/analysis.py` writes this down as code, so that each step can be checked against a second calculation and the NF row's out-of-reach case rests on something that can be rerun.

Every figure below comes from `studies/hand_analysis/tables.py` run on commit 3af6658, and it is copied from the `tables.md` that the script writes. The device figures come from `studies/device_noise/noise.py` run on commit 1908853. The study figures are the plan's schematic study at its budget point (architecture, Budgets from the schematic study). The netlist of that study is not in this repository, so the comparison is made with its printed figures only.

## What is in the code

The first group of functions restates the formulas of the wide-band LNA reference and of Tutorial 1: Noise Solutions. Each one refuses a value outside its domain with a `ValueError` that names the argument, and `tests/test_analysis.py` holds each to a case just past its edge.

| Function | Source | Checked by |
|---|---|---|
| `feedback_resistance`, `feedback_transconductance`, `feedback_drain_current` | equations 4.183 to 4.185 | Example 4.11: R_F = 370 Ω, g_m = 52 mS and I_D = 7.75 mA at R_L = 200 Ω |
| `feedback_noise_reduction`, `feedback_noise_factor` | equations 4.177 and 4.179 | δ = 0.567 of Example 4.11, and F worked by hand at γ = 1 |
| `common_gate_noise_factor` | equations 4.156 to 4.158 | F = 1.83 at R_A = 50 Ω, g_m = 20 mS, R_L = 500 Ω, r_ds = 1 kΩ, γ = 0.7 |
| `cancelling_gain`, `cancellation_residue` | equations 4.186 and 4.187 | residue 0 at the cancelling gain, 1 without M3 and -1 at twice the gain |
| `cascade_noise_factor` | Friis | two matched attenuators at 290 K in ngspice `.noise`, where F is the product of the losses |
| `common_source_input_noise`, `two_stage_noise_factor` | Problems 1 and 3 | ngspice `.noise` on VCCS stages whose drain noise is a resistor's current copied by a CCCS, at 125 °C and 27 °C |
| `source_noise_share` | Problem 4 | 50.1 % at 3 dB and 79.4 % at 1 dB |

The worked examples come from another process, so they are compared only. The ngspice cases are held to 1e-4, which catches a factor of 2 in power and a swapped sign.

The second group is ours. `LnaPoint` holds every small-signal value of the LNA at one corner, and `respond` solves its nodal network (RFIN, X1, S2, RFOUT, the four coupled gates and the cascode node) at one frequency. It gives the gain from the EMF, Z_in, S11 and each part's share of F - 1. Each device's drain noise is 4kT·γ·(1 + flicker)·g_m at the device temperature, and each share is taken against 4k·290 K/R_A, as the NF row defines it. `tests/test_analysis.py` builds the same network from ngspice elements and holds gain, S11 and F - 1 to it at 0.2 and 1 GHz within 1e-4. It also holds the closed forms to the network, exactly where they are exact (no device capacitance, no r_ds of M2):

- `input_impedance`, equation 4.161 with C_F in series with R_F, X1 loaded by r_ds of M1 and by M2's source conductance seen through its capacitor (`source_admittance`), and the gate capacitance in parallel.
- The gain from the source, from A_v1 = (Y_F - g_m1)/(Y_F + 1/Z_p), a_v2 through the coupling divider, and A_v3 = -(κ·g_m3n + g_m3p)·Z_out, where κ is the share of M3's NMOS current that the cascode passes (`cascode_share`) and Z_out holds R_L3, the load, r_ds of the PMOS half and the cascode's output resistance.
- `m3_noise_floor`, the least F - 1 that M3 leaves at the cancelling ratio. There the gain from the source is A_v3·R_F/(R_F + R_A), so F3 - 1 = (T/290 K)·(γ_n·g_m3n + γ_p·g_m3p)/(R_A·g_m3²)·(1 + R_A/R_F)², where each γ includes its flicker factor. The low-frequency algebra gives A_v1 = 1 - R_F/R_in for any R_in, and the gain from the source then does not depend on the match at all. The test holds the network to the formula at R_in of 30, 50 and 80 Ω.
- `m3_transconductance_for`, `drain_current` and `s11_capacitance_limit` invert these steps: the g_m3 at which the floor equals a given share, its current at the table's g_m/I_D, and the largest shunt capacitance that keeps S11 at -10 dB beside a given R_in (1.415 pF at 50 Ω and 1.5 GHz).

Past the cancelling ratio the gain rises further, so M3's share falls under the floor while M1's noise returns with the other sign and M2's own noise grows. The floor is therefore the floor at the cancelling ratio, and the M2 sweep further down shows what a heavier M2 costs.

## The budget point

The device table holds each kit device at the budget's current density, in 4 µm fingers with its body on its source, at a V_DS picked for its place in the LNA (`studies/device_noise/README.md`). The point takes each device to the budget's width and current, R_F and R_L3 with the res_high_po corner ratio, every MiM capacitor with the cap_mim_m3_1 ratio and a plate of 12.4 aF/µm² on its gate side, 0.2 pF at RFIN and the 100 fF load. At the other corners every branch current is scaled by the study's supply current over its 12.3 mA at tt, because the study prints no branch currents.

The model leaves out the gate resistance, the noise and loading of the bias mirrors and replicas, the res_high_po bodies' capacitance, and M2's body effect (its source sits near 0.4 V in the LNA, and at 0 V in the table). The 44 kΩ res_xhigh_po bias resistors are in it, noiseless, as ngspice's models have them.

### Against the study

| Corner | T (K) | Current scale | Gain hand (dB) | Gain study (dB) | NF hand (dB) at GHz | NF hand at 1 GHz (dB) | NF study (dB) | S11 hand (dB) at GHz | S11 study (dB) | R_in hand at 0.5 GHz (ohm) | R_in from study S11 (ohm) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 300.1 | 1.000 | 16.41 | 15.1 | 3.73 at 0.20 | 3.19 | 3.95 | -10.26 at 1.50 | -11.1 | 62.0 | 28.2 or 88.6 |
| ss_hot | 398.1 | 1.098 | 17.91 | 16.5 | 4.06 at 0.20 | 3.69 | 4.42 | -9.61 at 1.50 | -10.4 | 67.1 | 26.8 or 93.3 |
| ss_cold | 233.1 | 0.984 | 18.30 | 17.2 | 2.93 at 0.20 | 2.33 | 3.00 | -9.88 at 1.50 | -10.5 | 63.8 | 27.0 or 92.6 |
| ff_hot | 398.1 | 1.171 | 14.73 | 12.4 | 4.50 at 0.20 | 4.13 | 5.20 | -10.30 at 1.50 | -11.3 | 61.2 | 28.6 or 87.4 |
| ff_cold | 233.1 | 0.984 | 14.55 | 13.1 | 3.62 at 0.20 | 2.83 | 3.85 | -11.15 at 1.50 | -11.8 | 55.4 | 29.6 or 84.6 |

The hand gain reads 1.1 to 2.3 dB above the study, and the hand NF 0.07 to 0.70 dB under it. The two go together, because every share of F - 1 except the cancelled part of M1 falls as the square of the gain. The largest gap is at ff_hot, where the current scaling adds most. With the tt currents at every corner the hand figures at ff_hot become 13.97 dB and 4.87 dB, so about 0.8 dB of the gain gap there comes from the scaling alone:

| Corner | Gain (dB) | NF (dB) | S11 (dB) | R_in at 0.5 GHz (ohm) |
|---|---|---|---|---|
| tt | 16.41 | 3.73 | -10.26 | 62.0 |
| ss_hot | 17.38 | 4.27 | -9.39 | 68.9 |
| ss_cold | 18.39 | 2.90 | -9.90 | 63.5 |
| ff_hot | 13.97 | 4.87 | -10.00 | 63.6 |
| ff_cold | 14.62 | 3.59 | -11.17 | 55.2 |

The rest of the gap is left to what the model leaves out and to the V_DS that the device table assumes, which sets r_ds (M3's PMOS half alone is 4.4 mS at ff_hot, in parallel with 172 Ω of R_L3). It cannot be traced further without the study's netlist, and our own ac and noise benches on the schematic will give the second figure in its place (row `islib:study:hand_vs_simulation`).

S11 goes the other way: the hand point reads 0.6 to 1.0 dB worse than the study, and it misses the row at ss_hot (-9.61 dB) and at ss_cold (-9.88 dB). The fifth study found the same for this point in its stricter netlist (-9.05 dB at ss_hot). The worst S11 is at 1.5 GHz at every corner, where the input capacitance of about 1.0 pF sets it, so R_in cannot be read back from the study's worst S11 alone. A real R_in would give S11 = -11.1 dB at 28.2 or 88.6 Ω, and the hand R_in at 0.5 GHz is 55 to 67 Ω.

### Shares of F - 1

The NF is worst at 0.2 GHz at every corner, where the NMOS flicker noise still counts.

| Corner | GHz | R_F | M1 | M2 | sink | M3 | R_L3 | M3 NMOS | M3 cascode | M3 PMOS | F - 1 | NF (dB) |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.20 | 0.161 | 0.033 | 0.120 | 0.006 | 1.016 | 0.024 | 0.868 | 0.002 | 0.146 | 1.361 | 3.73 |
| ss_hot | 0.20 | 0.191 | 0.024 | 0.138 | 0.005 | 1.164 | 0.028 | 0.981 | 0.002 | 0.182 | 1.550 | 4.06 |
| ss_cold | 0.20 | 0.121 | 0.017 | 0.079 | 0.003 | 0.730 | 0.014 | 0.641 | 0.001 | 0.088 | 0.963 | 2.93 |
| ff_hot | 0.20 | 0.225 | 0.044 | 0.171 | 0.011 | 1.327 | 0.038 | 1.085 | 0.007 | 0.234 | 1.816 | 4.50 |
| ff_cold | 0.20 | 0.139 | 0.048 | 0.102 | 0.007 | 0.985 | 0.020 | 0.856 | 0.005 | 0.124 | 1.302 | 3.62 |

The split follows the study's own at ss_hot (M3 1.3, R_F 0.18, M2 0.15 and M1 0.04 of 1.73 there, against 1.16, 0.19, 0.14 and 0.02 of 1.55 by hand). M3's NMOS alone takes 0.60 to 0.67 of F - 1. At 0.2 GHz its flicker noise is 0.48 to 1.82 of its thermal noise, and its thermal γ is 1.31 to 1.71 (`studies/device_noise/devices.csv`), where the reference takes 0.5 to 0.8. The cascode adds almost nothing, because its own noise is degenerated by the r_ds of M3's NMOS below it. M1 takes little although its noise is hardly cancelled (next table): its g_m of 50 to 63 mS and the R_F–R_A divider keep its own noise small at RFOUT.

### Cancellation

| Corner | g_m3 (mS) | g_m2 + g_mb2 (mS) | Cancelling g_m2 + g_mb2 (mS) | Ratio | Residue |
|---|---|---|---|---|---|
| tt | 98.1 | 8.79 | 15.83 | 0.56 | -0.80 |
| ss_hot | 92.4 | 8.04 | 12.91 | 0.62 | -0.61 |
| ss_cold | 105.0 | 9.78 | 15.61 | 0.63 | -0.60 |
| ff_hot | 99.4 | 9.02 | 17.41 | 0.52 | -0.93 |
| ff_cold | 110.8 | 10.22 | 20.57 | 0.50 | -1.01 |

The budget point runs M2 at about half of the cancelling g_m2, as the plan says, so the M3 path over-cancels M1 by 0.6 to 1.0 of what the M2 path carries. The residue row of the null bench will see the same. A residue of -1 at ff_cold means that M1's noise reaches RFOUT as if nothing cancelled it, only with the other sign.

## The NF floor

A 4 dB NF allows F - 1 = 1.5119. The formula's floor for M3 at the cancelling ratio, with the γ and flicker of the table at 0.2 GHz, is in the fifth column. The next columns give the g_m3 at which M3 alone would take the whole of 1.5119, its NMOS current at the table's g_m/I_D, and the g_m3 that would leave room for the other parts' shares at the budget point.

| Corner | GHz | Others' F - 1 | M3's F - 1 | M3 floor at its g_m | g_m3 (mS) | g_m3 for 4 dB, M3 alone (mS) | M3 NMOS current for it (mA) | g_m3 for 4 dB beside the others (mS) |
|---|---|---|---|---|---|---|---|---|
| tt | 0.20 | 0.345 | 1.016 | 0.723 | 98 | 47 | 3.6 | 61 |
| ss_hot | 0.20 | 0.385 | 1.164 | 0.870 | 92 | 53 | 4.7 | 71 |
| ss_cold | 0.20 | 0.234 | 0.730 | 0.544 | 105 | 38 | 2.7 | 45 |
| ff_hot | 0.20 | 0.490 | 1.327 | 0.938 | 99 | 62 | 5.4 | 91 |
| ff_cold | 0.20 | 0.317 | 0.985 | 0.675 | 111 | 49 | 3.3 | 63 |

With the other parts' shares as they are at the budget point, the budget's g_m3 would meet 4 dB at the cancelling ratio at every corner, even at ff_hot (91 mS needed beside the others, 99 mS there). M3's floor alone therefore does not put the row out of reach. What does is that the budget point sits at half the cancelling ratio, so M3's share is 1.3 to 1.5 times its floor, and that the way to the ratio costs S11.

Widening M3 (both halves, the cascode and their coupling capacitors, at the same current density) in the network until the worst NF is 4 dB gives this:

| Corner | Widening | Idd then (mA) | R_in at 1.5 GHz (ohm) | C_in at 1.5 GHz, budget (pF) | C_in allowed by S11 (pF) | C_in widened (pF) | S11 widened (dB) |
|---|---|---|---|---|---|---|---|
| tt | 1.00 | 12.3 | 67.9 | 1.033 | 1.077 | 1.033 | -10.26 |
| ss_hot | 1.06 | 14.0 | 74.1 | 1.009 | 0.936 | 1.052 | -9.43 |
| ss_cold | 1.00 | 12.1 | 69.3 | 1.068 | 1.046 | 1.068 | -9.88 |
| ff_hot | 1.49 | 18.7 | 67.4 | 1.038 | 1.089 | 1.369 | -8.59 |
| ff_cold | 1.00 | 12.1 | 60.3 | 1.052 | 1.235 | 1.052 | -11.15 |

The allowed capacitance is `s11_capacitance_limit` at the R_in that the network shows at 1.5 GHz. At ff_hot, 4 dB needs M3 1.49 times as wide: 18.7 mA against the 15 mA row and S11 -8.59 dB against -10 dB, with 1.37 pF at the input where 1.09 pF is allowed. At ss_hot the widening is small (14.0 mA), but the budget point already misses S11 there by hand (1.009 pF against 0.936 pF).

Moving M2 toward the cancelling ratio instead (M2 and its sink widened together at the same density):

| Corner | M2 factor | NF (dB) | S11 (dB) | Gain (dB) | R_in at 0.5 GHz (ohm) | M1 share | M2 share | M3 share | Idd (mA) |
|---|---|---|---|---|---|---|---|---|---|
| ss_hot | 0.5 | 5.12 | -12.53 | 16.61 | 54.9 | 0.221 | 0.154 | 1.672 | 13.1 |
| ss_hot | 1 | 4.06 | -9.61 | 17.91 | 67.1 | 0.024 | 0.138 | 1.164 | 13.5 |
| ss_hot | 2 | 3.42 | -7.18 | 19.13 | 84.0 | 0.011 | 0.101 | 0.828 | 14.3 |
| ss_hot | 3 | 3.26 | -6.08 | 19.67 | 95.1 | 0.045 | 0.078 | 0.703 | 15.0 |
| ff_hot | 0.5 | 5.46 | -11.96 | 13.47 | 51.9 | 0.264 | 0.173 | 1.824 | 14.0 |
| ff_hot | 1 | 4.50 | -10.30 | 14.73 | 61.2 | 0.044 | 0.171 | 1.327 | 14.4 |
| ff_hot | 2 | 3.83 | -8.12 | 16.02 | 75.2 | 0.005 | 0.136 | 0.965 | 15.2 |
| ff_hot | 3 | 3.64 | -7.00 | 16.68 | 85.2 | 0.033 | 0.109 | 0.825 | 16.0 |

Twice the M2 current brings M2 near the cancelling ratio and the NF to 3.83 dB at ff_hot, but R_in rises from 61 to 75 Ω and S11 falls to -8.12 dB. M2's source conductance loads X1 through its capacitor, which lowers M1's loop gain, and equation 4.161 then gives a higher R_in. Bringing R_in back needs more g_m in M1, which costs current and input capacitance. This is the S11–NF trade of the plan's grid, where neither row reached its limit at the other's limit, and the hand model reads it from the same cause.

A longer M3 does not help. At the same current, the NMOS at L = 0.3 µm has 0.70 to 0.74 of the g_m/I_D, and its lower flicker noise does not make up for it except at ff_cold:

| Corner | g_m/I_D at 0.15 (1/V) | at 0.3 (1/V) | Excess at 0.2 GHz, 0.15 | at 0.3 | Floor ratio |
|---|---|---|---|---|---|
| tt | 9.58 | 6.82 | 2.855 | 2.529 | 1.24 |
| ss_hot | 8.21 | 5.55 | 2.527 | 2.441 | 1.43 |
| ss_cold | 10.32 | 7.80 | 3.146 | 2.635 | 1.11 |
| ff_hot | 8.46 | 5.93 | 2.609 | 2.470 | 1.35 |
| ff_cold | 11.09 | 8.22 | 3.702 | 2.668 | 0.97 |

By hand, then, the budget point meets 4 dB at tt, ss_cold and ff_cold, and is 0.06 dB over at ss_hot and 0.50 dB over at ff_hot. Neither a wider M3 nor a heavier M2 reaches 4 dB at ff_hot inside both the 15 mA row and the -10 dB S11 row, and the hand model reads 0.70 dB under the study's NF at ff_hot, so the study's point is further out still. This is the analysis that the NF row's out-of-reach case rests on, until our own schematic and its three recorded attempts replace these figures (row `lna:spec:nf`).
