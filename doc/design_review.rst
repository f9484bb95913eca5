Design review
=============

Before any design work, the plan went through a design review that had only the request, the specification and the plan to go on. Each finding below is a failing case worked through the plan, with its severity, the fix that the plan now carries, and the test or run that covers it. A finding whose test does not exist yet says so, and the part it belongs to stays in ``signoff/pending``.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 28 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The first sizing reaches 10.5 dB of gain at tt instead of 13.5 dB. The output resistance of M3 leaves 140 Ω at RFOUT (-2.2 dB), and the source of M2 (about 220 Ω) loads X1, so the M1 gain falls from 5.6 to 3.5. Because R_L3 carries all the DC current, g_m3·R_L3 stays under about 6.
     - blocks gain
     - M3 uses current reuse or a cascode. The budgets count r_ds, the load of M2 on X1 and the 100 fF load, and the schematic must reach 13 dB at every corner before layout.
     - Not written yet: a hand-analysis test at this operating point, and the ac bench on the schematic at all five corners.
   * - 2
     - With M2 loading X1, R_in rises to 74 Ω, which allows only 0.92 pF at 1.5 GHz. The input carries about 1.45 pF (M1 gate with Miller 0.65 pF, M3 path 0.33 pF, DC-block plate 0.42 pF, wiring), so S11 reaches -8.7 dB.
     - blocks s11
     - R_in includes the conductance of M2 and is sized to 50 Ω. The input budget is 1.2 pF with 0.2 pF kept for extraction, and a cascode removes the Miller term of M3.
     - Not written yet: the ac bench on the schematic with 0.2 pF added at RFIN, at all corners.
   * - 3
     - A self-biased 90/180 µm inverter draws 2.72 mA at tt, 0.67 mA at ss_cold and 6.2 mA at ff_hot. At ss_cold R_in is near 115 Ω and S11 near -8 dB across the band.
     - blocks s11, idd
     - The mirror holds the M1 current, through a PMOS head device or an AC-coupled PMOS gate biased from a replica.
     - Not written yet: the ac and supply benches on the schematic at ss_cold and ff_hot.
   * - 4
     - The NF budget left out the noise of R_F, the device temperature and the channel noise of the sky130 models. A schematic run with an NMOS M3 at 60 mS gave 4.0 to 4.5 dB at tt and near 5.4 dB at ss_hot, and a 0.15 µm M3 had more flicker than thermal noise at 0.2 GHz.
     - blocks nf
     - Every noise term is counted at the device temperature with γ taken from the models. M2 and M3 use L ≥ 0.3 µm, and current reuse brings g_m3 near 55 mS inside the current row.
     - Not written yet: the noise bench at ss_hot with its per-device summary, and a hand-analysis test of the NF budget.
   * - 5
     - In ngspice 45 a 50 Ω source with ``temp=16.85`` still contributes 4kTR at 317 K at every circuit temperature, so a true NF of 3.85 dB reads 4.02 dB.
     - wrong figure
     - The source resistor is noiseless (``noisy=0``), and NF = 10·log(1 + S_e/(4k·290 K·50 Ω)).
     - Not written yet: measurement tests on a 290 K attenuator and on a resistor at another temperature.
   * - 6
     - Tones at 495 and 505 MHz hold 49.5 and 50.5 cycles in 100 ns, so the tones and the IM3 products fall between FFT bins and the bench reads IIP3 near -26 dBm with a slope near 1.
     - blocks iip3
     - Tones at 490 and 510 MHz with IM3 at 470 and 530 MHz, all whole cycles in 100 ns, resampled to a uniform grid.
     - Not written yet: the cubic B-source test, and a record half a cycle off that must be refused.
   * - 7
     - With the feedback via open the M1 gate floats, the transient fallback of ngspice leaves it near 0 V, and the unmatched input raises the gain by about (R_F + R_A)/R_F, so the gain row cannot catch that fault. With half of R_F shorted, R_in moves toward 50 Ω and S11 improves.
     - breaks a fault entry
     - The named entries stay as listed misses if they miss. m1_via_open also names spec:s11, and rf_half_shorted also names spec:gain.
     - Not written yet: the ``[[fault]]`` entries of the sign-off run.
   * - 8
     - With the body of M2 on VSS and its source on X1, its threshold is near 0.84 V, so VG2 and the reference pin sit at 1.70 to 1.74 V, or above VDD for a small M2. At 0.28 mA a -25 dBm tone pushes M2 out of strong inversion and its IM3 slope falls to 2.5.
     - wrong figure, blocks iip3
     - M2 sits in an isolated p-well with its body on X1, runs at 1 mA or more, and a PMOS source beside R_L3 supplies the extra current.
     - Not written yet: a test that holds the supply bench's pin voltages 0.3 V under VDD, and the IM3 slope check of the iip3 bench.
   * - 9
     - M3 shared its mirror with M2, so sweeping IBIAS moved g_m2/g_m3 by only -5 % to +3 %, and the null landed on an end of the sweep.
     - wrong figure
     - IB2 feeds the M2 mirror alone and is swept alone. A deepest null at either end of the sweep is an error.
     - Not written yet: the null bench on the schematic, and a measurement test whose minimum lies at the end of the sweep.
   * - 10
     - The 60 pF DC block takes 32,000 µm², or 51,000 µm² with a dummy ring, which is more than the 0.04 mm² stretch row allows.
     - minor
     - A single capacitor gets no dummy ring. The core-area row is expected to stay unmet and is listed.
     - Not written yet: the area figure of the sign-off run on the LNA layout.
   * - 11
     - Black's equation gives a derating of 3.08 from 90 °C to 125 °C, not 3.
     - minor
     - The router divides the electromigration limits by 3.1.
     - Not written yet: a router test with a current just past a width step.

Second review
-------------

A second design review read the plan and the specification and found two more cases. Each was run as the shortest device-level simulation that shows it, in ``studies/review2`` (one block at one corner, ideal passives). Both hold, and the study found a third case on the way. The LNA is not built yet, so each case stands as a rule for the LNA schematic and on a row of ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 28 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 12
     - M2 stacked on X1 has no headroom for its gate bias. X1 is the V_GS of the M1 NMOS at 4.5 mA (0.96 V at ss_cold), and M2 at 1 mA and I_D/g_m = 0.25 V needs a V_GS of 0.99 to 1.12 V, with its threshold at 0.54 to 0.72 V rather than 0.5 V. VG2 is 1.83 to 2.08 V over the corners (``case1_x1``, ``case1_m2``), above the 1.5 V that the pin rule allows and above VDD.
     - blocks the reference pin rule
     - In the LNA schematic, X1 drives the source of M2 through a MiM capacitor, and an NMOS sink holds that source near 0.3 V. With the source at 0.3 V, VG2 is 1.33 to 1.41 V at every corner (``case1_fix``, 0.095 V to spare at ss_hot). An 80 µm sink at L = 0.3 µm keeps its V_DSsat under 0.2 V, and by a hand estimate at tt it adds about 0.17 of M2's noise share at RFOUT. The NF budget counts the sink and the capacitor's bottom plate.
     - ``studies/review2`` (run outside CI). Not written yet: the supply bench with its pin test at every corner, on row ``islib:bench:supply``.
   * - 13
     - The input cannot hold the M1 and M3 that the NF and the cancellation need. At tt, M1 sized for g_m1 = 60 mS on 3.5 mA takes 0.48 pF and reaches only R_in = 71 Ω, and a 55 mS M3 at 5 mA takes 0.92 pF with current reuse or 0.96 pF as a cascoded NMOS. With the DC-block plate and the extraction allowance the input holds 2.02 pF against the 1.2 pF budget, so S11 at 1.5 GHz is -7.3 dB at R_in = 50 Ω (``case2_m1``, ``case2_m3``, ``case2_m3_reuse``).
     - blocks s11
     - None yet. The LNA schematic must size M1, M2 and M3 together on the schematic, with every gate capacitance counted, before its layout starts. The suggested fallback of a cascoded NMOS-only M3 does not help, because it takes no less capacitance at 5 mA.
     - ``studies/review2`` (run outside CI, tt only). Not written yet: the ac bench on the schematic at every corner, on row ``lna:spec:s11``.
   * - 14
     - The head device of the plan has no room at tt. With an ideal 3.5 mA head current, the PMOS source of the 90/180 µm M1 sits at 1.86 V, above VDD, and at 1.76 V for the 60 mS sizing, which leaves 42 mV for a real device (``case2_m1``).
     - blocks the head-device option
     - None yet. The LNA schematic holds the M1 current with the other option of the plan (the AC-coupled PMOS gate biased from a replica) unless a head device is shown to fit at every corner.
     - ``studies/review2`` (run outside CI, tt only). Not written yet: the supply and ac benches at ss_cold and ff_hot, on row ``lna:spec:s11``.
