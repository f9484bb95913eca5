# Drain noise of the kit devices at the LNA's current densities

This study gives γ, the flicker share and the small-signal figures of the sky130A nfet_01v8 and pfet_01v8 at the current densities of the LNA budget, so that the hand analysis and the NF floor in `islib/analysis.py` can scale them to any width instead of assuming γ = 2/3. `noise.py` simulates each device with ngspice at every corner and writes `devices.csv`. It also writes `passives.csv` with the corner spread of the resistors and the MiM capacitor. Both tables are committed and must not be edited by hand.

## Parts

Every part is one kit device of 10 fingers of 4 µm (W = 40 µm, `nf=10`), with its body on its source. The densities are the plan's budget currents over the plan's widths.

| Part | Device | L (µm) | I_D/W (µA/µm) | \|V_DS\| (V) | Plan figure |
|---|---|---|---|---|---|
| m1n | nfet | 0.15 | 23.17 | 0.85 | M1 NMOS, 3.8 mA in 164 µm |
| m1p | pfet | 0.15 | 50.0 | 0.95 | M1 PMOS, 3.8 mA in 76 µm |
| m2 | nfet | 0.30 | 13.46 | 0.60 | 0.7 mA in 52 µm |
| sink | nfet | 0.50 | 5.833 | 0.40 | 0.7 mA in 120 µm |
| m3n | nfet | 0.15 | 27.57 | 0.45 | M3 NMOS, 7.5 mA in 272 µm |
| m3c | nfet | 0.15 | 13.59 | 0.50 | cascode, 7.5 mA in 552 µm |
| m3p | pfet | 0.15 | 20.76 | 0.80 | M3 PMOS, 4.9 mA in 236 µm |
| m3n_l030 | nfet | 0.30 | 27.57 | 0.45 | m3n at L = 0.3 µm |
| m3p_l030 | pfet | 0.30 | 20.76 | 0.80 | m3p at L = 0.3 µm |

The diffusion figures are those our netlist writer gives a finger between neighbours (`islib.spice.junctions`). Our arrays end in dummies, so each active finger owns half of the 0.28 µm region on either side, which gives ad = as = 0.56 µm² and pd = ps = 4.28 µm per finger (5.6 µm² and 42.8 µm for the device). The perimeter includes the gate edge because the kit's models set permod = 1. A test checks these figures against `junctions`.

## The deck

The gate and drain sources are referred to the source node, so their values are V_GS and V_DS. The drain source is held at the part's V_DS, and a `dc` sweep of V_GS over 0 to ±1.8 V in 1 mV steps finds the gate voltage at which a 0 V sense source in the drain carries the target current (`meas ... when`). That value is put on the gate source with `alter`, and an `op` gives the drain current, g_m, g_ds and g_mbs. The drain current must then be within 0.1 % of the target. A part that cannot reach its current with \|V_GS\| up to 1.8 V stops the study with the highest density it reached.

For the noise, a CCVS of 1 Ω turns the sense current into `v(out)`, so `noise v(out) vg lin 2 0.2g 1g 1` gives S_id in A²/Hz with the gate and drain held by ideal sources. The last argument (points per summary) makes ngspice 45 keep one spectrum per noise generator in the `noise1` plot, and for the BSIM4 instance these include `onoise.m.xd.msky130_fd_pr__nfet_01v8.1overf` (flicker) and `...id` (channel thermal), next to the body resistor network, r_d and r_s. We take the flicker part as the `1overf` generator and the thermal part as everything else, S_thermal = S_total − S_flicker. The channel generator alone is 98.5 to 99.9 % of that thermal part.

| Column | Meaning |
|---|---|
| gamma_1ghz | S_id at 1 GHz over 4kT·g_m, flicker included |
| gamma_thermal | S_thermal at 1 GHz over 4kT·g_m |
| flicker_0g2, flicker_1g | S_flicker over S_thermal at 0.2 and 1 GHz |
| gm_per_id, gds_per_id, gmbs_per_id | over \|I_D\|, in 1/V |
| cgg, cgd, cdd | in fF per µm of total width |
| vds_v, vgs_v | magnitudes, in V |

T is the corner temperature plus 273.15 K and k = 1.380649e-23 J/K. The capacitances come from two AC runs at 100 MHz, one driving the gate and one driving the drain, as C_gg = Im(Y_gg)/ω, C_gd = −Im(Y_gd)/ω and C_dd = Im(Y_dd)/ω. We do not use the `op` values of cgg, cgd and cdd because BSIM4 reports only the intrinsic part there, without the overlap and junction capacitance. The sign is that of an ordinary capacitor, so a negative entry is the model's own. The pfet's C_gd at L = 0.15 µm is small (0.012 to 0.032 fF/µm) and turns slightly negative at ff_hot and ff_cold, because the intrinsic charge model takes off about as much as the overlap adds.

The passives deck drives 1 µA into one sky130_fd_pr__res_high_po_1p41 (l = 4) and one sky130_fd_pr__res_xhigh_po_0p35 (l = 10), each with its body on VSS, and reads V/I from an `op`. The capacitance of one sky130_fd_pr__cap_mim_m3_1 (w = l = 10) is Im(Y)/ω at 100 MHz. `value` is in Ω or fF, and `ratio` is the value over that at tt.

## Running

```
python3 studies/device_noise/noise.py build/device_noise -j 2
```

`-j` sets the number of ngspice runs at once. `PDK_ROOT` must be set, and every corner is composed from the files under `$PDK_ROOT/sky130A/libs.tech/combined` exactly as the sign-off composes it (`.param` switches, the `continuous/` parameter and model files, `corners/P.spice`, `corners/P/specialized_cells.spice` and the two `rescap/` files). A missing file stops the study.

| Corner | FET | Resistor and capacitor | Temperature (°C) |
|---|---|---|---|
| tt | tt | nom, typical | 27 |
| ss_hot | ss | high | 125 |
| ss_cold | ss | high | −40 |
| ff_hot | ff | low | 125 |
| ff_cold | ff | low | −40 |

Every run has its own folder, `build/device_noise/PART/CORNER/` or `build/device_noise/passives/CORNER/`, with the deck, its `.spiceinit` (`num_threads=1`, `ng_nomodcheck`, `ngbehavior=hsa`) and `out.log`. ngspice starts in that folder with `SPICE_USERINIT_DIR` pointing at it and `OMP_NUM_THREADS=1`. A log with an error, a warning, a missing vector, a NaN or a convergence failure, a log without the note "Compatibility modes selected: hs a", or a figure that is missing, repeated or does not parse fails the run. The tables are written only when all 50 runs pass. The full study takes under 10 s here.

`tests/test_device_noise.py` runs the same deck with a 1 kΩ resistor and a noiseless 1 mS VCCS in place of the device at 125 °C, where γ must come out as 1 with g_m = 1/R. It also runs m3n at tt once.

## Results

From the run on commit 1908853, which gave the same figures as a first run on the working tree before it, all parts reached their current at every corner.

| Part | Corner | gamma_thermal | flicker_0g2 | gm_per_id (1/V) |
|---|---|---|---|---|
| m3n | tt | 1.527 | 0.8696 | 9.582 |
| m3n | ss_hot | 1.712 | 0.4763 | 8.214 |
| m3n | ff_hot | 1.607 | 0.6238 | 8.456 |
| m3p | tt | 1.183 | 0.00916 | 5.358 |
| m3p | ss_hot | 1.176 | 0.006435 | 4.605 |
| m3p | ff_hot | 1.429 | 0.004884 | 4.393 |

The nfet at L = 0.15 µm still has flicker noise of the order of its thermal noise at 200 MHz (0.57 to 2.9 of it for m1n, most at ff_cold), and 0.12 to 0.75 of it at 1 GHz for m1n and m3n, so γ at 1 GHz is well above γ_thermal for M1 and M3. The pfet's flicker noise is below 2 % of its thermal noise at 200 MHz.
