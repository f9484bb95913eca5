# M2 gate headroom and input capacitance

This study checks two review cases against the plan with device-level ngspice runs on sky130A. Case 1 says that M2, stacked on X1, needs more gate voltage than the 1.5 V that the IB2 pin may reach. Case 2 says that M1 and M3 cannot fit the input capacitance budget. Each deck holds one block at one corner. No deck contains the whole LNA.

## Running

`./run.sh` runs the decks one at a time, each in its own folder `runs/DECK/CORNER/`. `PDK_ROOT` must be set, and the models come from `$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice`. The kit is set up as in the sign-off: every run folder gets a `.spiceinit` with `set num_threads=1`, `set ng_nomodcheck` and `set ngbehavior=hsa`, and ngspice starts in that folder with `SPICE_USERINIT_DIR` pointing at it. The script writes the corner's `.lib` section and `.temp` into `corner.spice` in the same folder. It stops at the first run whose log holds an error, a warning, a missing vector, a NaN or a convergence failure, or lacks the note that the hsa mode is selected (`studies/ngspice.sh`, which the junction study uses too). `ng_nomodcheck` skips the model parameter check, so the ff models no longer print their warnings. At the end `summary.py` prints every table below into `runs/summary.txt`, and it fails if a figure is missing from a log. A full pass takes about two minutes.

| Deck | Corners | Contents |
|---|---|---|
| `case1_x1.spice` | all five | the plain 90/180 µm inverter self-biased through R_F, and the M1 NMOS diode-connected at 4.5 mA |
| `case1_m2.spice` | all five | M2 (L = 0.3 µm, body on source) diode-connected at 1 mA, width bisected for I_D/g_m = 0.25 V and written to `m2_width.spice` |
| `case1_fix.spice` | all five | M2 at the tt width on the M1 NMOS and on a source held at 0.3 V, the NMOS sink at V_DS = 0.3 V, and the drain noise of both |
| `case2_m1.spice` | tt | the M1 inverter on a 3.5 mA head current with R_F = 330 Ω and 1/7.2 mS on X1, scaled for g_m1 = 60 mS, and \|Z\| at X1 from a 50 Ω source |
| `case2_m3.spice` | tt | an NMOS M3 at 5 mA bisected for g_m = 55 mS, with a cascode and without one |
| `case2_m3_reuse.spice` | tt | cascoded NMOS and PMOS halves at 5 mA each, with the 55 mS split swept |
| `fingers.spice` | tt | a 90 µm nfet_01v8 of 18 fingers against one 5 µm finger counted 18 times, at the same bias |

Devices are the kit subcircuits with diffusion areas from the usual 0.29 µm rule, and fingers of about 5 µm. M2 is a single finger and the sink has 10 µm fingers. Resistors and capacitors are ideal, so the passive corners are not exercised. An input capacitance is C = Im(Y)/(2πf), where Y is the AC current into the gate node over its voltage with the device biased, so it includes Miller multiplication wherever the device has gain.

With hsa, ngspice picks the model bin by the finger width W/nf, as the kit's `libs.tech/ngspice/spinit` asks. Without it the bin goes by the total width, so a multi-finger device runs on the model of a wider single finger. `fingers.spice` shows the size of this at tt with V_GS = V_DS = 0.9 V and L = 0.15 µm, and `run.sh` runs it with and without hsa (`runs/fingers/hsa`, `runs/fingers/default`).

| ngbehavior | 90 µm, 18 fingers (mA) | 18 × 5 µm, 1 finger each (mA) | Excess of the 18-finger device |
|---|---|---|---|
| hsa | 4.180 | 4.180 | 0.00 % |
| not set | 4.364 | 4.180 | 4.41 % |

All figures below are from the run with hsa, and the earlier run without it gave other figures, most of all for the room left to a head device (42 mV then, 17 mV now) and for the plain inverter current at ss_cold (0.65 mA then, 0.58 mA now).

## Case 1, VG2 headroom

R_F carries no DC current, so X1 equals the V_GS of the M1 NMOS whose source is on VSS. We used the plan's NMOS of 90 µm (18 fingers, L = 0.15 µm) at 3.5 mA of M1 plus 1 mA of M2. Its overdrive (V_GS minus the model's V_th) is 0.10 to 0.30 V over the corners, which is a sane operating point. A 180 µm NMOS lowers X1 by 0.06 to 0.09 V only.

| Corner | Plain inverter current (mA) | Plain inverter X1 (V) | X1 at 90 µm, 4.5 mA (V) | Overdrive (V) | X1 at 180 µm, 4.5 mA (V) |
|---|---|---|---|---|---|
| ss_cold | 0.58 | 0.800 | 0.962 | 0.185 | 0.890 |
| tt | 2.50 | 0.843 | 0.910 | 0.201 | 0.833 |
| ss_hot | 3.15 | 0.885 | 0.935 | 0.297 | 0.845 |
| ff_hot | 5.97 | 0.907 | 0.861 | 0.239 | 0.773 |
| ff_cold | 2.89 | 0.802 | 0.843 | 0.100 | 0.782 |

All figures in this table come from `case1_x1.spice`. The plain inverter draws 0.58 mA at ss_cold with X1 at 0.80 V, against the 0.67 mA and 0.85 V of the case.

The width and V_GS2 below come from `case1_m2.spice`, which finds the width for I_D/g_m = 0.25 V at each corner. The last column adds the X1 of the table above.

| Corner | M2 width (µm) | V_th of M2 (V) | V_GS2 (V) | VG2 = X1 + V_GS2 (V) |
|---|---|---|---|---|
| ss_cold | 11.84 | 0.724 | 1.120 | 2.082 |
| tt | 14.45 | 0.646 | 1.061 | 1.971 |
| ss_hot | 19.82 | 0.568 | 1.017 | 1.951 |
| ff_hot | 18.36 | 0.538 | 0.987 | 1.848 |
| ff_cold | 11.07 | 0.695 | 1.090 | 1.933 |

A real M2 has one width, so `case1_fix.spice` holds the tt width (14.45 µm) at every corner and simulates the stack directly, with M2 diode-connected at 1 mA on the M1 NMOS as the IB2 replica would be. VG2 is then 1.87 to 2.04 V (table below). Every corner is above the 1.5 V that the pin test allows, and above VDD. The model's threshold of M2 with its body on its source is 0.54 to 0.72 V rather than 0.5 V, and V_GS2 is 0.99 to 1.12 V, so the case understates the shortfall.

Verdict: **holds** (VG2 = 2.04 V at ss_hot for the tt width, and 1.85 to 2.08 V over all corners with the width set per corner).

### The suggested fix

With M2's source held at 0.3 V and coupled to X1 through a MiM capacitor, VG2 is 0.3 V plus V_GS2. All figures in the next two tables come from `case1_fix.spice`, and the margins are arithmetic on them.

| Corner | I_D/g_m of M2 (V) | V_GS2 (V) | VG2 on X1 (V) | VG2 with the fix (V) | Margin to 1.5 V (V) | Highest source for 1.5 V (V) |
|---|---|---|---|---|---|---|
| ss_cold | 0.217 | 1.073 | 2.035 | 1.373 | 0.127 | 0.427 |
| tt | 0.250 | 1.061 | 1.971 | 1.361 | 0.139 | 0.439 |
| ss_hot | 0.314 | 1.105 | 2.040 | 1.405 | 0.095 | 0.395 |
| ff_hot | 0.297 | 1.051 | 1.912 | 1.351 | 0.149 | 0.449 |
| ff_cold | 0.207 | 1.029 | 1.873 | 1.329 | 0.171 | 0.471 |

VG2 stays under 1.5 V at every corner, with 0.095 V to spare at ss_hot. The source may rise to 0.395 V before the worst corner reaches 1.5 V.

The sink is an nfet_01v8 of 80 µm (8 fingers) at L = 0.3 µm, biased for exactly 1 mA at V_DS = 0.3 V. At ss_cold it needs 0.114 V of V_DS (its V_DSsat), so 0.3 V leaves 0.19 V. The hot corners set the size, since V_DSsat reaches 0.193 V at ss_hot. Its g_m is about 2.6 times that of M2 at every corner, because it must run at a small overdrive, and its drain noise follows.

| Corner | Sink V_GS (V) | Sink V_DSsat (V) | Sink g_m (mS) | Sink g_ds (mS) | M2 g_m (mS) | Sink S_id at 500 MHz (A²/Hz) | M2 S_id at 500 MHz (A²/Hz) | Ratio at 500 MHz | Ratio at 1 GHz |
|---|---|---|---|---|---|---|---|---|---|
| ss_cold | 0.857 | 0.114 | 11.87 | 0.431 | 4.62 | 3.13e-22 | 1.33e-22 | 2.34 | 2.50 |
| tt | 0.814 | 0.144 | 10.35 | 0.468 | 4.00 | 3.63e-22 | 1.42e-22 | 2.55 | 2.73 |
| ss_hot | 0.803 | 0.193 | 8.47 | 0.540 | 3.19 | 4.13e-22 | 1.46e-22 | 2.83 | 3.00 |
| ff_hot | 0.765 | 0.186 | 8.84 | 0.539 | 3.37 | 4.34e-22 | 1.55e-22 | 2.80 | 2.98 |
| ff_cold | 0.823 | 0.111 | 12.30 | 0.448 | 4.84 | 3.26e-22 | 1.40e-22 | 2.33 | 2.50 |

The drain noise was read through a 1 Ω current-controlled source with drain and source held, so it is the device's own S_id. At 1 GHz, S_id/(4kT·g_m) is 1.92 to 2.17 for the sink and 1.91 to 1.97 for M2, which the NF budget can use as γ. The ratio moves between 500 MHz and 1 GHz because both devices still show flicker noise at 500 MHz.

Not all of the sink's noise reaches RFOUT. It splits between M2 and the X1 node, while M2's own noise is degenerated by the same X1 impedance. With |Z_X1| = 67.1 Ω at 1 GHz (from `case2_m1.spice`, M1 at 60 mS fed from 50 Ω) and g_m2 = 4.00 mS at tt, g_m2·|Z_X1| = 0.268. M2's noise reaches its drain with 1/1.268² = 0.621 of its power and the sink's with (0.268/1.268)² = 0.045, so the sink adds 2.55 × 0.045/0.621 = 0.18 of M2's share at RFOUT. This treats Z_X1 as real and ignores r_ds and the coupling capacitor, so it is an estimate.

The coupling capacitor was not sized or simulated. By the plan's ratio for cap_mim_m3_1 (0.42 pF of bottom plate for 60 pF), its plate adds about 0.7 % of its value to whichever node carries the bottom plate.

## Case 2, input capacitance

Figures from `case2_m1.spice`, `case2_m3.spice` and `case2_m3_reuse.spice` at tt. M1 sits on an ideal 3.5 mA head current with the PMOS source bypassed, R_F = 330 Ω, and M2's source modelled as 138.9 Ω (1/7.2 mS) to AC ground on X1. M3 runs at 5 mA, the plan's M3 budget, and each current-reuse half carries the same 5 mA.

| Block | Deck | Sizing | g_m (mS) | C_in at 1 GHz (pF) | R_in at 1 GHz (Ω) |
|---|---|---|---|---|---|
| M1, plan sizing | `case2_m1.spice` | 90/180 µm | 49.5 | 0.298 | 78.5 |
| M1 for g_m1 = 60 mS | `case2_m1.spice` | 135/270 µm | 59.9 | 0.452 | 69.7 |
| M1 for R_in = 50 Ω | `case2_m1.spice` | 733/1467 µm | 103.5 | 2.603 | 50.0 |
| M1 at ten times the plan width | `case2_m1.spice` | 900/1800 µm | 107.6 | 3.201 | 48.3 |
| M3, NMOS with cascode | `case2_m3.spice` | 435 µm | 55.0 | 0.979 | |
| M3, NMOS into 180 Ω, no cascode | `case2_m3.spice` | 435 µm | 56.3 | 1.750 | |
| M3, reuse, NMOS share 0.50 | `case2_m3_reuse.spice` | 129 + 423 µm | 55.0 | 1.132 | |
| M3, reuse, NMOS share 0.60 | `case2_m3_reuse.spice` | 171 + 292 µm | 55.0 | 0.980 | |
| M3, reuse, NMOS share 0.65 | `case2_m3_reuse.spice` | 195 + 241 µm | 55.0 | 0.937 | |
| M3, reuse, NMOS share 0.70 | `case2_m3_reuse.spice` | 221 + 199 µm | 55.0 | 0.916 | |

The finger count of M1 steps with its width, and g_m1 steps with it, so the bisection for 60 mS stops at 59.9 mS. The reuse sweep ran from a share of 0.40 (1.366 pF) to 0.75 (0.915 pF). From 0.70 up, the PMOS M3 leaves saturation at 0.45 V across it, so 0.937 pF at 0.65 is the best valid split. For M1 and the cascoded NMOS M3, the capacitance at 1.5 GHz differs from that at 1 GHz by less than 0.1 %.

S11 below is arithmetic for 50 Ω in parallel with the total C at 1.5 GHz, |Γ| = x/√(4 + x²) with x = 2π·f·50 Ω·C. For the NMOS case, x = 2π × 1.5 GHz × 50 Ω × 2.052 pF = 0.967 and |Γ| = 0.435. The last column uses the R_in of 69.7 Ω that M1 really reaches at 59.9 mS.

| M3 | Total C (pF) | S11 at R_in = 50 Ω (dB) | S11 at R_in = 69.7 Ω (dB) |
|---|---|---|---|
| NMOS with cascode | 0.452 + 0.979 + 0.42 + 0.2 = 2.052 | -7.23 | -5.83 |
| current reuse, share 0.65 | 0.452 + 0.937 + 0.42 + 0.2 = 2.009 | -7.37 | -5.96 |

By the same formula, -10 dB allows 1.415 pF and the -11.5 dB target 1.171 pF. M1 and M3 together take 1.39 to 1.43 pF against the 0.58 pF that the budget leaves them. The case estimated 0.6 pF for M3 with reuse and 1.9 pF in total, and the runs give 0.94 pF and 2.01 pF. Its fallback of a cascoded NMOS-only M3 does not lower the capacitance at 5 mA (0.979 against 0.937 pF). Its claim that R_in = 50 Ω needs g_m1 above 60 mS also holds, and more strongly. At 3.5 mA and L = 0.15 µm, M1 reaches 50 Ω only at 8.15 times the plan width (733/1467 µm, 103.5 mS and 2.60 pF), because r_ds of M1 adds to M2's load on X1. At 59.9 mS the gain to X1 in `case2_m1.spice` is 3.73, where R_F and 138.9 Ω alone would give (59.9 − 3.03 mS) × (138.9 ∥ 330 Ω) = 5.56.

Verdict: **holds** (2.01 pF and -7.4 dB at 1.5 GHz with the best M3, against 1.2 pF and -11.5 dB).

## Other findings

The head-device option of the plan has no headroom at tt. With the ideal 3.5 mA head current in `case2_m1.spice`, the PMOS source of the plan's 90/180 µm M1 sits at 1.874 V (above VDD), and at 1.783 V for the 60 mS sizing, which leaves 17 mV for a real head device.

## Not run

We did not simulate the whole LNA, its noise figure or its S11, and case 2 ran at tt only. Passive corners, mismatch and extraction were not run, and the 0.42 pF plate and the 0.2 pF allowance enter only as arithmetic. The MiM coupling capacitor of the fix, the IB2 replica and mirror, and the head device were not built. The finger check ran at tt and one bias only.
