# The LNA schematic

This is the noise-cancelling LNA of the plan (architecture, The LNA), as the plan stood after the second round of the design review, at schematic level. `islib/lna.py` holds every size and value in the `Lna` dataclass and builds `cells/lna.spice` from library cells: kit devices only, mirrors of unit devices, every repeated resistor segment and MiM unit its own instance, and no `m=`. The layout is not drawn yet.

These runs made the figures here:

- **sign-off runs**: `signoff sim signoff/lna.toml ac --schematic`, and the same for `noise` and `supply`, on commit fac80d0, at the five corners of the specification and the two crossings kept as corners (Crossings below), with the 30 mismatch samples of the noise bench at tt. They print the rows and each bench's figures per corner.
- **the study**: `studies/lna_attempts/attempts.py` on commit fac80d0, written to `studies/lna_attempts/attempts.md`. It runs the same benches with the same corner set-up at the five corners, so its design figures equal the sign-off runs' to the last digit printed, and adds the branch currents, the three NF attempts, the S11 and NF front, the MiM plates, the per-device noise shares and the noise that the kit's models leave out.
- **the crossings**: `make crossings` on commit 4b88667 (`studies/crossings/crossings.md`) and `studies/crossings/shares.py` on the same commit (`studies/crossings/shares.md`). Commits fac80d0 and 4b88667 hold the same netlist and benches.

## Circuit

RFIN sits at 0 V DC through a 44 kΩ res_xhigh_po to VSS, and each path from RFIN has its own MiM coupling, so the specification's source connects straight to RFIN.

- **M1** is the split-gate `InverterPair` (41 NMOS and 19 PMOS fingers of 4/0.15 µm) from RFIN to X1. The NMOS gate G1N is coupled by C_1N and biased from X1 through 44 kΩ, so the inverter biases itself. The PMOS gate G1P is coupled by C_1P and biased through 44 kΩ from a one-finger PMOS replica R1P, which carries five IBIAS mirror units (250 µA).
- **R_F and C_F** feed back from X1 to RFIN: two res_high_po segments of 5.73 × 0.51 µm in series (203 Ω by the kit model's hand figures, `tests/test_lna_netlist.py`) from RFIN to F, and C_F (13.4 pF) from F to X1.
- **M2** (28 fingers of 4/0.3 µm) drives RFOUT from VG2, with its source S2 AC-coupled from X1 by C_2 (43.0 pF) and held by the NMOS sink (42 fingers of 4/0.5 µm), whose gate GK mirrors the IB2 diode D2 through 44 kΩ.
- **VG2** comes from one current through a stack: the PMOS mirror P2/O2 at twice the current of the leg L2, which IB2 sets, into the replica R2 of M2, which stands on the triode T2 (2/4 µm) gated from the replica's gate VG2R; VG2 follows through 44 kΩ and a 1.6 pF decoupling capacitor.
- **M3** uses current reuse: the NMOS M3N (70 fingers of 4/0.15 µm) under the cascode M3C (138 fingers, its gate on VCAS = 0.75 VDD from a res_xhigh_po divider), and the PMOS M3P (50 fingers) from VDD, both into RFOUT, each gate coupled from RFIN (C_3N 8.9 pF, C_3P 3.5 pF) and biased from a one-finger replica through 44 kΩ. R3N carries three units from a PMOS mirror of IBIAS, R3P three IBIAS units.
- **R_L3**, two parallel pairs of two 5.73 × 2.07 µm res_high_po segments in series (190 Ω), loads RFOUT from VDD.

The MiM capacitors take 0.040 mm² in all (0.038 mm² in the plan's budget). Every coupling capacitor turns its met3 plate to the gate side, C_F to X1 and C_2 to S2. C_F sat on the RFIN side of R_F until commit fac80d0, with its plate on F, where the plate (88 fF) loaded RFIN through C_F. With the plates counted, moving C_F to the X1 side took S11 at ss_cold from -10.63 to -11.34 dB (`studies/lna_attempts/attempts.md` on commits ae8ce0b and fac80d0) and at ff_highrc_hot from -9.77 dB, a miss, to -10.34 dB (`studies/crossings/shares.py`, run on the tree before the change and not committed, and on 4b88667). NF with the plates rose 0.03 dB at ff_hot (5.20 to 5.23 dB), and gain did not move.

### Sizes against the plan's starting point

| Part | Plan's starting point | Design |
|---|---|---|
| M1 | NMOS 164 µm, PMOS 76 µm, about 3.8 mA | NMOS 41 × 4 µm, PMOS 19 × 4 µm, 4.08 mA at tt |
| R_F, C_F | about 260 Ω, about 11 pF | 203 Ω, 13.4 pF |
| Gate couplings | 5.5, 1.8, 9.1, 3.6 pF | 5.37, 1.77, 8.90, 3.52 pF |
| M2 | 52/0.3 µm at about 0.7 mA, sink 120/0.5 µm, 44 pF | 28 × 4/0.3 µm at 1.03 mA, sink 42 × 4/0.5 µm, 43.0 pF |
| M3 | NMOS 272 µm, cascode 552 µm at about 7.5 mA, PMOS 236 µm at about 4.9 mA | NMOS 70 × 4 µm, cascode 138 × 4 µm at 7.28 mA, PMOS 50 × 4 µm at 5.35 mA |
| R_L3 | about 190 Ω | 190 Ω |

R_F is lower than the plan's, because at these sizes an R_F near the plan's 260 Ω leaves S11 at -9.18 dB once the MiM plates are counted (the front below). M2 is wider and runs at 1.03 mA, which brings it nearer the cancellation condition.

## Operating point

From the sign-off run of the supply bench (V) and the study (branch currents, mA: one finger's drain current times the fingers).

| Corner | Idd (mA) | IBIAS | IB2 | RFOUT | X1 | S2 | VG2 | M1 | M2 | M3 NMOS | M3 PMOS |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | 13.09 | 0.907 | 0.771 | 1.238 | 0.834 | 0.604 | 1.508 | 4.08 | 1.03 | 7.28 | 5.35 |
| ss_hot | 13.72 | 0.933 | 0.759 | 1.193 | 0.849 | 0.676 | 1.582 | 4.21 | 1.04 | 7.77 | 6.11 |
| ss_cold | 12.24 | 0.930 | 0.818 | 1.236 | 0.888 | 0.513 | 1.447 | 3.76 | 1.01 | 6.77 | 5.11 |
| ff_hot | 14.21 | 0.885 | 0.719 | 1.271 | 0.776 | 0.695 | 1.561 | 4.57 | 1.05 | 7.88 | 5.82 |
| ff_cold | 12.53 | 0.885 | 0.780 | 1.259 | 0.798 | 0.502 | 1.394 | 4.01 | 1.01 | 6.80 | 4.43 |

RFIN reads 0 V and no DC current flows into the source at any corner. IBIAS and IB2 stay at least 0.86 V under VDD, and RFOUT at 1.19 V or more (1.18 V at ff_highrc_cold, one of the two crossings kept as corners), above the 0.85 V that review row 18 asks (`tests/test_lna_supply.py` holds these at each of the five corners of the specification). VG2 is an inner net; the plan's 1.5 V pin rule applies to IBIAS and IB2. The current row has 0.79 mA to spare at ff_hot.

## Input capacitance

By hand at tt (the study, Input capacitance at tt): each path's gate capacitance from the operating point (C_gg plus the overlaps C_gso and C_gdo, with the drain held), in series with its coupling capacitor, with its plate on the gate side. A plate is the capacitor's merged met3 area at 12.4 aF/µm², the area term of the kit's technology LEF. The model leaves out the perimeter term, which Magic also extracts (40.99 aF/µm of met3 edge in the nominal style of the kit's Magic technology file, extract section).

| Path | Gate (pF) | Coupling (pF) | Plate (fF) | Seen at RFIN (pF) |
|---|---|---|---|---|
| M1 NMOS | 0.204 | 5.37 | 35.3 | 0.229 |
| M1 PMOS | 0.087 | 1.77 | 11.8 | 0.094 |
| M3 NMOS | 0.353 | 8.90 | 58.6 | 0.393 |
| M3 PMOS | 0.226 | 3.52 | 23.2 | 0.233 |
| sum | | | | 0.949 |

The ac bench reads C_in = Im(Y_in)/ω of 1.111 pF at 0.5 GHz and 0.841 pF at 1.5 GHz without the plates, 1.054 and 0.805 pF with them. Without plates the hand sum is 0.83 pF; the rest at 0.5 GHz, about 0.28 pF, is M1's C_gd under the gain from RFIN to X1 and the R_F path, which the hand sum leaves out. With the plates C_in falls, although the four gate-side plates add 129 fF: C_F's plate (88 fF) on X1 lowers the gain from RFIN to X1 at these frequencies, and with it M1's C_gd as RFIN sees it. This explanation is not split out by a run. The one-finger gate capacitance that the budget uses is held to an ac run of the same device within 1 % (`tests/test_lna_attempts.py`).

The plates cost S11 0.29 dB at the worst of the five corners (-11.63 to -11.34 dB at ss_cold) and 0.35 dB at ff_highrc_hot (-10.69 to -10.34 dB, `studies/crossings/shares.md`).

## Corner table

From the sign-off runs on commit fac80d0 (gain the least over 0.2 to 1 GHz, NF the greatest over 0.2 to 1 GHz, S11 the greatest over 0.1 to 1.5 GHz). The bandwidth is the first frequency above the in-band peak at which the gain falls 3 dB under its greatest value over 0.2 to 1 GHz. Note that below the band, at a few MHz, the gain peaks higher than anywhere in 0.2 to 1 GHz, so a -3 dB point taken from the peak of the whole response reads far lower. The two right-hand columns are from the study on the same commit for the five corners, and from `studies/crossings/shares.md` for the two kept crossings, whose last cells are stated without a figure because no run of the project made them (What was not run).

| Corner | Gain (dB) | BW (GHz) | S11 (dB) | NF (dB) | Idd (mA) | S11 with plates (dB) | S11 with plates and 0.2 pF (dB) |
|---|---|---|---|---|---|---|---|
| tt | 15.60 | 2.37 | -12.49 | 3.92 | 13.09 | -12.32 | -10.92 |
| ss_hot | 16.46 | 1.97 | -11.86 | 4.44 | 13.72 | -11.43 | -10.23 |
| ss_cold | 17.64 | 2.04 | -11.63 | 3.02 | 12.24 | -11.34 | -10.11 |
| ff_hot | 12.80 | 2.78 | -12.10 | 5.19 | 14.21 | -12.09 | -11.23 |
| ff_cold | 14.04 | 2.98 | -13.32 | 3.89 | 12.53 | -13.32 | -11.70 |
| ff_highrc_cold | 16.27 | 2.67 | -11.15 | 3.27 | 12.49 | -10.88 | misses the limit |
| ff_highrc_hot | 15.18 | 2.45 | -10.69 | 4.50 | 14.17 | -10.34 | misses the limit |
| limit | ≥ 12 | ≥ 1.5 | ≤ -10 | ≤ 4 | ≤ 15 | | |
| target | 13 | 2 | -11.5 with 0.2 pF | 3.5 | 13 | | |

Every binding row except NF is met at every corner on the schematic: gain by 0.80 dB at ff_hot, bandwidth by 0.47 GHz at ss_hot, S11 by 0.69 dB at ff_highrc_hot (1.63 dB at ss_cold among the specification's corners), current by 0.79 mA at ff_hot. NF misses at ss_hot (4.44 dB), ff_hot (5.19 dB) and ff_highrc_hot (4.50 dB), and its worst is always at 0.2 GHz, where M3's flicker noise adds to its channel noise. The worst gain is at 1 GHz, and S11 is worst at 1.5 GHz except at ff_hot (0.1 GHz).

The plan's targets are held only in part: bandwidth at 4 corners of 5 (1.97 GHz at ss_hot), gain at 4 of 5 (12.80 dB at ff_hot), supply current at 2 of 5 (13.09, 13.72 and 14.21 mA at tt and the hot corners), S11 with 0.2 pF at 1 of 5 (-11.69 dB at ff_cold; -10.33 dB at ss_cold), and NF at 1 of 5 (3.02 dB at ss_cold). With the plates and the 0.2 pF together, S11 misses its limit at the two kept crossings, ff_highrc_cold and ff_highrc_hot. At the five corners of the specification it holds (-10.11 dB at ss_cold) only with the plates' area capacitance alone. The plates' perimeter capacitance, which Magic extracts, takes ss_cold past the limit and ss_hot to it. Once the layout exists, its extraction replaces both the plate model and the allowance.

## Noise budget

Each device's share of F - 1 at 0.2 GHz at ff_hot, from one noise run that keeps every generator (the study). The shares add up to F - 1 = 2.305 within 0.1 %, or the study refuses the run.

| Group | Share of F - 1 |
|---|---|
| M3 NMOS | 1.324 |
| R_F | 0.302 |
| M3 PMOS | 0.289 |
| M2 | 0.279 |
| R_L3 | 0.051 |
| M1 | 0.022 |
| sink | 0.016 |
| M3 cascode | 0.010 |

4 dB needs F - 1 ≤ 1.51, so M3's NMOS alone takes 88 % of what the row allows. M1 is almost fully cancelled (0.022), so the cancellation works and the rest is the noise of the devices that carry the signal, as the plan's studies found.

## NF attempts

Three attempts that differ in kind, each against the design at every corner and with its shares at ff_hot (the study, sections m2_cancel, m3_pmos and rf_high).

| Attempt | Change | Worst NF (dB) | F - 1 at ff_hot | Worst S11 (dB) | S11 with 0.2 pF | Other rows |
|---|---|---|---|---|---|---|
| design | | 5.19 ff_hot, 4.44 ss_hot | 2.305 | -11.63 | -10.33 | met |
| m2_cancel | sink 56 fingers, M2 at 1.37 mA, nearer the cancellation condition | 5.01 ff_hot, 4.27 ss_hot | 2.168 | -10.97 | -9.79 | Idd 14.54 mA |
| m3_pmos | M3 PMOS 70 fingers, g_m split toward the PMOS half | 5.16 ff_hot, 4.44 ss_hot | 2.279 | -10.55 | -9.42 | gain 10.20 dB at ff_hot, misses |
| rf_high | R_F 236 Ω (rf_l 0.8 µm) | 4.84 ff_hot, 4.10 ss_hot | 2.045 | -10.35 | -9.28 | met |

- **m2_cancel**: M2's share hardly moves (0.279 to 0.269) while its current grows by a third; what it gains is M3's share (1.324 to 1.217), because more of the output comes through the cancelling path and M3's relative weight falls. The 0.18 dB costs 0.66 dB of S11 and 0.33 mA.
- **m3_pmos**: the wider PMOS runs at a lower current per finger, its share rises (0.289 to 0.327), and RFOUT climbs to 1.44 V, which leaves the PMOS half 0.36 V across it; the gain at ff_hot drops 2.6 dB, and the attempt misses the gain row.
- **rf_high**: a larger R_F gives R_F a smaller share of the output noise (0.302 to 0.278) and raises the gain from the source, which lowers every share; it is the best attempt, 4.84 dB at ff_hot. It raises R_in, and S11 at ss_cold falls to -10.35 dB, -9.28 dB with 0.2 pF.

None reaches 4 dB. `doc/lna_analysis.md` (The NF floor) needs M3 1.49 times as wide at ff_hot for 4 dB, 18.7 mA, and S11 at -8.59 dB, so the row is out of reach of these sizes within the current and S11 rows; it stays on `signoff/pending` with the best figure, as the plan foresees.

### The S11 and NF front

R_F against M1's width, each point with the MiM plates, the worst over the five corners of the specification (the study, The S11 and NF front).

| R_F segment (µm) | R_F (Ω) | M1 fingers (N/P) | S11 (dB) | NF (dB) | Gain (dB) | Idd (mA) |
|---|---|---|---|---|---|---|
| 0.51 | 203 | 41/19 | -11.34 | 5.23 | 12.76 | 14.21 |
| 0.65 | 219 | 41/19 | -10.65 | 5.04 | 13.03 | 14.21 |
| 0.8 | 236 | 41/19 | -9.98 | 4.87 | 13.28 | 14.21 |
| 1.0 | 259 | 41/19 | -9.18 | 4.66 | 13.59 | 14.21 |
| 0.51 | 203 | 47/22 | -12.00 | 5.26 | 12.69 | 14.93 |
| 0.65 | 219 | 47/22 | -11.30 | 5.07 | 12.97 | 14.93 |
| 0.8 | 236 | 47/22 | -10.63 | 4.89 | 13.24 | 14.93 |
| 1.0 | 259 | 47/22 | -9.83 | 4.68 | 13.56 | 14.93 |

NF is worst at ff_hot at every point, S11 at ss_cold or ss_hot. Along R_F the front trades about 0.19 dB of NF for 0.7 dB of S11; a wider M1 buys 0.66 dB of S11 for 0.72 mA, which leaves 0.07 mA under the current limit. 0.51 µm is the least segment that the res_high_po array takes. The crossing ff_highrc_hot, where high resistors raise R_in, reads 0.69 dB more S11 than the worst of these corners on the schematic and -10.34 dB with the plates (Crossings below), so R_F cannot rise without S11 missing there once the plates are drawn. The design keeps 0.51 µm and 41/19 fingers, and so leaves the NF at 5.19 dB.

## Noise that the kit's models leave out

Two netlist edits of the study put it back at ff_hot, 0.2 GHz (the study, Noise that the kit's models leave out).

| Netlist | F - 1 | NF (dB) |
|---|---|---|
| design | 2.305 | 5.19 |
| every res_xhigh_po segment as a plain resistor of its tt value | 2.324 | 5.22 |
| each RF gate behind its gate resistance | 2.453 | 5.38 |

- **Bias resistors.** The body of res_xhigh_po is a behavioural element, which .noise leaves noiseless. As plain resistors, the fifteen segments take 0.025 of F - 1: the M3 NMOS and PMOS gate feeds 0.0085 and 0.0059, VG2's 0.0055, RFIN's hold 0.0016, M1's two 0.0013 each, the cascode divider's eight segments 0.0010 and the sink's feed 0.0001. F - 1 itself grows by 0.019 (0.03 dB), because the plain resistors keep their tt value at ff_hot and move the rest a little. RFIN's hold checks by hand: a resistor from RFIN to ground injects its noise current at the same node as the source's, so its share is R_s/R · T/290 K = 50/44,043 · 398/290 = 0.00156, against 0.0016 from ngspice.
- **Gate resistance.** The kit's models have no gate resistance. With M3's halves contacted at both ends (4.29 and 6.06 Ω by `islib.mos.gate_resistance`) and M1's at one end as `InverterPair` is drawn today (19.0 and 41.0 Ω), F - 1 grows by 0.148 (0.19 dB), of which M3's NMOS takes 0.125, about 0.03 per ohm. A gate resistor in a path that carried all of the gain from RFIN would take 4 R_g/R_s · T/290 K = 4 · 4.29/50 · 1.37 = 0.47 by hand; the 0.125 from ngspice matches a share of about half (0.51) of the voltage gain through the M3 NMOS path, which this study does not measure on its own. The plan's figure of about 1 Ω for M3's gate is not what the two-ended `mos_n_w4` strip gives (review row 15): the licon and the poly's run to each bar stay in series with every finger. The layout of M3 must cut that or the NF takes about 0.19 dB more.

With both put back, NF at ff_hot would read about 5.4 dB; the schematic's 5.19 dB leaves them out, as the sign-off's netlist does.

## Crossings

The specification's corners pair slow transistors with high passives and fast with low. `studies/crossings` runs the same benches at the eight crossings that these pairs leave out (`studies/crossings/crossings.md`, figure and margin):

| Crossing | Gain (dB) | BW (GHz) | S11 (dB) | NF (dB) | Idd (mA) |
|---|---|---|---|---|---|
| ss_lowrc_cold | 15.05 | 2.37 | -13.58 | 3.60 | 12.25 |
| ss_lowrc_hot | 13.74 | 2.33 | -13.32 | 5.16 | 13.73 |
| ff_highrc_cold | 16.27 | 2.67 | -11.15 | 3.27 | 12.49 |
| ff_highrc_hot | 15.18 | 2.45 | -10.69 | 4.50 | 14.17 |
| sf_cold | 16.13 | 2.52 | -12.02 | 3.36 | 12.16 |
| sf_hot | 15.27 | 2.41 | -12.36 | 4.72 | 13.93 |
| fs_cold | 15.89 | 2.33 | -12.51 | 3.33 | 12.34 |
| fs_hot | 14.75 | 2.24 | -12.57 | 4.75 | 13.94 |

- **Gain, bandwidth and current** hold at every crossing with more margin than at the worst corner (13.74 dB against 12.80, 2.24 GHz against 1.97, 14.17 mA against 14.21).
- **S11** holds at every crossing, but the two fast crossings with high passives hold it with less margin than any corner: -11.15 dB at ff_highrc_cold and -10.69 dB at ff_highrc_hot, against -11.63 dB at ss_cold. High resistors raise R_in: the ac runs of `make crossings` on commit 4b88667 give a parallel input resistance of 73 Ω at 1.5 GHz at ff_highrc_hot against 60 Ω at ff_hot, with the same 0.84 pF. Both crossings are kept as corners in `signoff/lna.toml`, so every sign-off run holds S11 there, and the Corner table above carries them.
- **NF** misses at the four hot crossings, as it does at ss_hot and ff_hot: 5.16 dB at ss_lowrc_hot, 4.75 dB at fs_hot, 4.72 dB at sf_hot and 4.50 dB at ff_highrc_hot. None is worse than ff_hot's 5.19 dB. They stay on `signoff/pending` under `islib:study:crossings`.

At 125 °C the passives move NF more than the transistors do (`studies/crossings/shares.md`, shares of F - 1 at 0.2 GHz):

| Point | F - 1 | NF (dB) | M3 NMOS | R_F | M3 PMOS | M2 |
|---|---|---|---|---|---|---|
| ss_hot (high passives) | 1.778 | 4.44 | 1.067 | 0.263 | 0.198 | 0.201 |
| ff_highrc_hot (high passives) | 1.819 | 4.50 | 1.063 | 0.267 | 0.244 | 0.194 |
| sf_hot (nominal) | 1.967 | 4.72 | 1.163 | 0.279 | 0.223 | 0.231 |
| fs_hot (nominal) | 1.982 | 4.75 | 1.168 | 0.281 | 0.226 | 0.236 |
| ss_lowrc_hot (low passives) | 2.279 | 5.16 | 1.338 | 0.294 | 0.239 | 0.295 |
| ff_hot (low passives) | 2.305 | 5.19 | 1.324 | 0.302 | 0.289 | 0.279 |

With the transistor corner held, going from high to low passives adds 0.50 of F - 1 (ss) and 0.49 (ff); with the passives held, going from ss to ff adds 0.04 and 0.03. At 125 °C res_high_po reads 1.184 times its tt value at the high corner and 0.906 times at the low one (`studies/device_noise/passives.csv`), so R_F and R_L3 move together by a factor of 1.31, and the gain falls 2.72 dB from ss_hot to ss_lowrc_hot. Every share grows with it, M3's NMOS by 0.27 and M2 by 0.09, because the signal at RFOUT falls while the devices' noise does not. How much of this is R_F and how much R_L3 was not run apart. The same lever, R_F, is the one that S11 at ff_highrc_hot holds down (the front above), so these misses cannot be mended without S11 missing there.

## Large-signal benches

`benches/iip3.sp` drives two tones at 490 and 510 MHz, -30 dBm each and then -25 dBm each, records 100 ns after 20 ns, and `islib/measure/iip3.py` resamples the record to 10 ps and takes a rectangular Fourier sum at the tones and at the IM3 products (470 and 530 MHz), all of which hold whole cycles. IIP3 is P_in + (P_fund - P_IM3)/2 at -30 dBm, the lesser of the two products, and the IM3 slope between the levels must lie within 3 ± 0.3 or the run is refused. `benches/p1db.sp` steps one 500 MHz tone from a reference at -50 dBm and bisects -32 to 0 dBm to 0.25 dB in its control script; the gain of each step comes from a Fourier sum over 4 cycles from 10 ns. Sign-off runs: `signoff sim signoff/lna.toml iip3 --schematic` on commit 8932b67 and `p1db` on commit 0126865, both at the seven corners.

| Corner | Gain (dB) | IIP3 (dBm) | IM3 slope | IIP3 from the -25 dBm tones (dBm) | P1dB (dBm) |
|---|---|---|---|---|---|
| tt | 15.60 | -8.23 | 3.10 | -8.69 | -18.00 |
| ss_hot | 16.46 | -10.98 | 2.97 | -11.28 | -20.43 |
| ss_cold | 17.64 | -10.05 | 2.96 | -10.26 | -19.69 |
| ff_hot | 12.80 | refused | 2.69 | refused | -16.34 |
| ff_cold | 14.04 | -5.77 | 3.20 | -6.40 | -16.18 |
| ff_highrc_cold | 16.27 | -7.26 | 3.19 | -7.91 | -17.55 |
| ff_highrc_hot | 15.18 | -8.72 | 3.18 | -9.41 | -18.58 |
| limit | | ≥ -8 | 3 ± 0.3 | | ≥ -18 (stretch) |

IIP3 misses at four corners, by 2.98 dB at ss_hot, and at ff_hot the IM3 rises only 2.69 dB per dB, so the bench gives no intercept there. The -25 dBm tones read 0.2 to 0.7 dB lower than the -30 dBm ones, so even -30 dBm is not far below the onset of compression. P1dB misses its stretch row at ss_hot, ss_cold and ff_highrc_hot, and tt reads exactly the limit. Two equal tones compress each tone as much as one tone 4.8 dB stronger, so at -25 dBm per tone the LNA is near its 1 dB point at the slow corners.

The P1dB figure is taken 10 to 18 ns after each step starts, before the 44 kΩ bias feeds and the couplings (time constants of 0.2 to 0.4 µs) settle to the new signal level. A run of the same bisection at tt with a window from 100 to 120 ns, outside the 200 ns per transient that the benches keep to and not committed, read -18.07 dBm, so the bench reads slightly optimistic.

Which part of the LNA makes the IM3 was looked at with `studies/iip3_levers` on commit 0126865 (`levers.md`). It runs the iip3 bench with single changes of the design and also records the intercept that X1 and C3 (the M3 cascode's source) would give on their own, from their tones and IM3 at -30 dBm:

| Lever | tt | ss_hot | ss_cold | X1 and C3 at ss_hot |
|---|---|---|---|---|
| design | -8.23 | -10.98 | -10.05 | -6.4, -8.4 |
| R_L3 8 % lower (rl3_l 1.8 µm) | -8.50 | -10.85 | -10.30 | -5.1, -8.2 |
| M2 at 20 fingers, denser | -7.89 | -10.70 | -9.72 | -5.4, -8.1 |
| VCAS at 0.8 VDD | -7.54 | -10.94 | -9.35 | -7.8, -7.7 |
| VCAS at 0.6 VDD | -10.95 | -11.54 | -12.76 | -3.2, -9.5 |

M1's stage alone (X1) would give -6.4 dBm at ss_hot and M3's NMOS with its cascode (C3) -8.4 dBm, and the output reads 2.6 dB under the lower of them, so both paths add IM3 at RFOUT and the output swing adds more. A lower VCAS drives the cascode toward triode, and the slope falls to 2.1 to 2.3. No single lever moves ss_hot by more than 0.3 dB, and the best of them at tt and ss_cold (VCAS at 0.8 VDD) gives nothing at ss_hot and takes tt's slope to the edge of the window. The miss is the one that the plan's fifth study found in a netlist as strict as ours (-10.7 dBm at ss_hot): the 4.8 dB gain spread between ss_cold and ff_hot, set by ff_hot's gain row, puts the slow corners into the IIP3 limit. A bias that tracks the corner is the lever the plan names for it, and it is not built, so the row stays on `signoff/pending` at -10.98 dBm.

## Cancellation null

`benches/null.sp` injects 1 µA at X1 in one ac run and drives the source alone in another, at 81 points from 0.2 to 1 GHz, for 17 values of IB2 from 6.25 to 100 µA (4 per octave). `islib/measure/null.py` forms residue = |H_out/G_out| / |H_x1/G_x1|, where H is the response to the injected current and G the response to the source. It is 1 when the M2 path alone carried M1's drain current to RFOUT and 0 for perfect cancellation. Sign-off run: `signoff sim signoff/lna.toml null --schematic --samples 0` at the seven corners on commit 0126865.

| Corner | Residue at nominal IB2, worst over 0.2 to 1 GHz (dB) | At 500 MHz (dB) | Null at IB2 (µA) | Residue there (dB) | Null inside the sweep |
|---|---|---|---|---|---|
| tt | -22.36 | -23.35 | 35.4 | -28.64 | yes |
| ss_hot | -23.80 | -25.37 | 35.4 | -29.84 | yes |
| ss_cold | -24.88 | -28.22 | 25.0 | -28.22 | yes |
| ff_hot | -20.50 | -20.90 | 50.0 | -29.23 | yes |
| ff_cold | -20.98 | -21.61 | 35.4 | -26.93 | yes |
| ff_highrc_cold | -25.04 | -28.39 | 25.0 | -28.39 | yes |
| ff_highrc_hot | -25.29 | -27.94 | 29.7 | -30.58 | yes |

The residue is worst at 1 GHz at every corner. The null lies at nominal IB2 or up to one octave above it, 1.41 times nominal at tt. The sink mirrors IB2, so M2 would run at about 1.46 mA at tt at the null, against its 1.03 mA: at nominal IB2 the M3 path is stronger than the cancellation condition asks. The m2_cancel attempt (M2 at 1.37 mA) sits near this null, and it lowered M1's share of F - 1 from 0.022 to 0.007, as a deeper null should. The null's position is read on the sweep's grid, so it is good to one step (19 %).

## Mismatch

The sign-off run of the noise bench on commit fac80d0 drew 30 fixed-seed mismatch samples at tt: NF 3.812 to 4.042 dB, σ 0.051 dB. Two samples read over the 4 dB limit, the worst sample 17 at 4.042 dB, so nf_mismatch misses on the schematic in 2 of 30 samples; the nominal 3.92 dB sits only 1.5 σ under the limit. On commit d0d3182, before R_F and C_F changed places, the same seeds gave 3.834 to 4.008 dB (σ 0.041, one sample over): the sampler draws for the devices in netlist order, so moving two instances most likely redrew every sample; this was not checked further. The spread between the two sets of 30 is what 30 samples can tell.

The sign-off run of the null bench with its 30 samples at tt on commit a9d4b4b gives a residue of -23.56 to -20.99 dB, mean -22.24 dB and σ 0.74 dB, so mean + 3σ is -20.03 dB against the -20 dB stretch row, met by 0.03 dB. That margin is well inside what 30 samples can tell about σ (about ±13 %, or ±0.3 dB on the 3σ point), so another draw of seeds may well miss it. The null moves with mismatch between 35.4 and 42.0 µA of IB2.

`make mc N=300` on commit bd49406 ran 300 samples of both benches at tt. NF reads 3.812 to 4.042 dB with σ 0.038 dB, and 8 of the 300 samples (2.7 %) exceed 4 dB. The worst is the same sample 17 as in the run of 30, because the seeds of the first 30 samples are the same. The residue reads -24.36 to -20.29 dB with σ 0.74 dB, and mean + 3σ is -20.19 dB, so the stretch row holds over 300 samples by 0.19 dB. The null lies at 29.7 to 42.0 µA of IB2.

## Source impedance and stability

The LNA is stable from the specification's 50 Ω source and with RFIN open or shorted, at tt, ss_cold, ff_hot and ff_cold, the corners where this was run. Below the band, at a few MHz, its input resistance is negative at every corner, because the phase lead of the 44 kΩ gate feeds and the couplings turns the shunt feedback loop through M1, C_F and R_F positive there. A source that is inductive at those frequencies, such as a bias tee's choke, a balun or a filter, can therefore make the LNA oscillate. The source must stay near 50 Ω, or open or shorted, down to a few MHz.

## What was not run

- The layout, extraction and post-layout benches: `cells/lna.spice` is a schematic. The MiM plates and gate resistance are bounded by the study, not extracted.
- The crossings of the extracted layout, and the large-signal benches at the crossings other than the two kept as corners.
- S11 with the plates and 0.2 pF at the two kept crossings, and S11 with the plates' perimeter capacitance. What the Corner table says of both comes from runs outside the project's studies.
- The response below 10 MHz, where the ac bench's sweep starts, and any source other than 50 Ω. What the Corner table says of the gain below the band and what Source impedance and stability says come from runs outside the project's benches.
- The hand analysis of `doc/lna_analysis.md` is at the plan's budget point, not at these sizes, so the comparison of hand and simulation on this design stays open on its pending row.
