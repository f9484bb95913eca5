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
     - ``islib.analysis`` gives the gain of the revised plan's budget point by hand with r_ds, M2's load on X1 and the 100 fF load in its network, which ``tests/test_analysis.py`` holds to ngspice: 16.41 dB at tt and 14.73 dB at ff_hot (``doc/lna_analysis.md``). Not written yet: the ac bench on the schematic at all five corners.
   * - 2
     - With M2 loading X1, R_in rises to 74 Ω, which allows only 0.92 pF at 1.5 GHz. The input carries about 1.45 pF (M1 gate with Miller 0.65 pF, M3 path 0.33 pF, DC-block plate 0.42 pF, wiring), so S11 reaches -8.7 dB.
     - blocks s11
     - R_in includes the conductance of M2 and is sized to 50 Ω. The input budget is 1.2 pF with 0.2 pF kept for extraction, and a cascode removes the Miller term of M3.
     - ``studies/lna_attempts`` on commit fac80d0 runs the ac bench with 0.2 pF added at RFIN at the five corners: -10.33 dB at worst (ss_cold), -10.11 dB with the MiM plates. Not run by the project: 0.2 pF at the two kept crossings, where the row misses (``doc/lna_design.md``, Corner table).
   * - 3
     - A self-biased 90/180 µm inverter draws 2.72 mA at tt, 0.67 mA at ss_cold and 6.2 mA at ff_hot. At ss_cold R_in is near 115 Ω and S11 near -8 dB across the band.
     - blocks s11, idd
     - The mirror holds the M1 current, through a PMOS head device or an AC-coupled PMOS gate biased from a replica.
     - ``studies/review2`` (``case1_x1``, outside CI) gives 2.50 mA at tt, 0.58 mA at ss_cold and 5.97 mA at ff_hot for the plain inverter with hsa set. The cell ``inverter_m1`` is now the revised plan's M1 (164/76 µm in 4 µm fingers) with split gates, so its current is set by the PMOS gate bias rather than by self-biasing. Self-biased with every gate on OUT it draws 1.756 mA at tt, which ``tests/test_inverter_sim.py`` holds to the kit fingers alone in a second run. Not written yet: the ac and supply benches on the schematic at ss_cold and ff_hot.
   * - 4
     - The NF budget left out the noise of R_F, the device temperature and the channel noise of the sky130 models. A schematic run with an NMOS M3 at 60 mS gave 4.0 to 4.5 dB at tt and near 5.4 dB at ss_hot, and a 0.15 µm M3 had more flicker than thermal noise at 0.2 GHz.
     - blocks nf
     - Every noise term is counted at the device temperature with γ taken from the models. M2 and M3 use L ≥ 0.3 µm, and current reuse brings g_m3 near 55 mS inside the current row.
     - ``islib.analysis`` counts every share of F - 1 at the device temperature, with γ and flicker noise from ``studies/device_noise`` (M3's NMOS at L = 0.15 µm: γ 1.31 to 1.71 and flicker 0.48 to 1.82 of its thermal noise at 0.2 GHz). By hand the revised budget point reads 4.06 dB at ss_hot (``doc/lna_analysis.md``). Not written yet: the noise bench at ss_hot with its per-device summary.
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
     - The cell ``mim_dcblock`` (60 units of 1.0 pF on one plate, no ring) takes 31,910 µm² in the sign-off run's figure ``mim_dcblock.area_um2``. The LNA no longer has a single DC block (row 13). Not written yet: the area figure of the sign-off run on the LNA layout.
   * - 11
     - Black's equation gives a derating of 3.08 from 90 °C to 125 °C, not 3.
     - minor
     - The router divides the electromigration limits by 3.1.
     - ``tests/test_current.py`` reads the technology LEF's limits, divides them by 3.1 and steps each layer's width up by 10 nm just past a step (0.14 and 2.22 µm on met1), and it works 2 mA on met1 by hand to 2.22 µm. ``tests/test_route.py`` draws a met1 wire of 0.14 µm at exactly 0.14 × 2.8/3.1 mA and of 0.15 µm at 1e-4 mA more.

Second review
-------------

A second design review read the plan and the specification and found two more cases. Each was run as the shortest device-level simulation that shows it, in ``studies/review2`` (one block at one corner, ideal passives, the kit set up with ``ngbehavior=hsa`` as the sign-off sets it). Both hold, and the study found a third case on the way (rows 12 to 14). Schematic studies of the whole LNA then revised its plan, and a review of the revised plan and of the landed MOS array gave rows 15 to 25. The LNA schematic now exists (``doc/lna_design.md``), and its layout does not, so a case that needs the layout or a bench not yet written stays on a row of ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 28 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 12
     - M2 stacked on X1 has no headroom for its gate bias. X1 is the V_GS of the M1 NMOS at 4.5 mA (0.96 V at ss_cold), and M2 at 1 mA and I_D/g_m = 0.25 V needs a V_GS of 0.99 to 1.12 V, with its threshold at 0.54 to 0.72 V rather than 0.5 V. VG2 is 1.85 to 2.08 V over the corners (``case1_x1``, ``case1_m2``), above the 1.5 V that the pin rule allows and above VDD.
     - blocks the reference pin rule
     - In the LNA schematic, X1 drives the source of M2 through a MiM capacitor, and an NMOS sink holds that source near 0.3 V. With the source at 0.3 V, VG2 is 1.33 to 1.41 V at every corner (``case1_fix``, 0.095 V to spare at ss_hot). An 80 µm sink at L = 0.3 µm keeps its V_DSsat under 0.2 V (``case1_fix``), and by a hand estimate at tt it adds about 0.18 of M2's noise share at RFOUT (``case1_fix``, ``case2_m1``). The NF budget counts the sink and the capacitor's bottom plate.
     - ``studies/review2`` (run outside CI). The LNA schematic's supply bench (``signoff sim signoff/lna.toml supply --schematic`` on commit d0d3182, ``doc/lna_design.md``, Operating point): S2 at 0.50 to 0.70 V and VG2 at 1.39 to 1.58 V over the five corners, IBIAS and IB2 at 0.72 to 0.93 V. ``tests/test_lna_supply.py`` holds IBIAS and IB2 at least 0.3 V under VDD at every corner.
   * - 13
     - The input cannot hold the M1 and M3 that the NF and the cancellation need. At tt, M1 sized for g_m1 = 60 mS on 3.5 mA takes 0.45 pF and reaches only R_in = 70 Ω, and a 55 mS M3 at 5 mA takes 0.94 pF with current reuse or 0.98 pF as a cascoded NMOS. With the DC-block plate and the extraction allowance the input holds 2.01 pF against the 1.2 pF budget, so S11 at 1.5 GHz is -7.4 dB at R_in = 50 Ω (``case2_m1``, ``case2_m3``, ``case2_m3_reuse``).
     - blocks s11
     - The LNA schematic sizes M1, M2 and M3 together: M1 41/19 and M3 70/50 fingers of 4 µm, R_F 203 Ω, every coupling capacitor with its met3 plate counted. The suggested fallback of a cascoded NMOS-only M3 does not help, because it takes no less capacitance at 5 mA.
     - ``studies/review2`` (run outside CI, tt only). The ac bench on the schematic at every corner (``signoff sim signoff/lna.toml ac --schematic`` on commit d0d3182): S11 -11.63 dB at worst (ss_cold), -10.63 dB with the MiM plates added in ``studies/lna_attempts``. Commit fac80d0 then moved C_F to the X1 side of R_F, so its plate no longer loads RFIN: with the plates -11.34 dB at ss_cold, and -10.34 dB at ff_highrc_hot, a crossing kept as a corner (``studies/crossings``). The input budget by hand and from the ac bench is in ``doc/lna_design.md``, Input capacitance. Layout and extraction stay open on row ``lna:spec:s11``.
   * - 14
     - The head device of the plan has no room at tt. With an ideal 3.5 mA head current, the PMOS source of the 90/180 µm M1 sits at 1.874 V, above VDD, and at 1.783 V for the 60 mS sizing, which leaves 17 mV for a real device (``case2_m1``).
     - blocks the head-device option
     - The LNA schematic holds the M1 current with the other option of the plan: the AC-coupled PMOS gate biased from a one-finger replica on five IBIAS units.
     - ``studies/review2`` (run outside CI, tt only). The supply and ac benches on the schematic at every corner (sign-off runs on commit d0d3182): M1 at 3.76 to 4.57 mA (``studies/lna_attempts``), X1 at 0.78 to 0.89 V, S11 met at every corner.
   * - 15
     - The kit's nfet_01v8 has a channel-noise factor γ of 1.3 to 1.6 and flicker noise at 0.4 to 1.5 times its thermal noise at 0.2 GHz, so M3 takes about three quarters of F - 1. The best schematic point of the plan's studies reads NF 4.42 dB at ss_hot and 5.20 dB at ff_hot, and twice the M3 g_m would be needed, which the current row and S11 do not allow.
     - blocks nf
     - M3 uses current reuse at L = 0.15 µm with its gate strapped at both ends, and three NF attempts that differ in kind are recorded. If they fail, the row stays unmet with its best figure.
     - The two-ended gate strap exists (``mos_n_w4``, ``studies/gate_resistance``). Drawn that way, the plan's M3 NMOS (68 fingers of 4 µm) has 4.41 Ω of gate resistance by ``islib.mos.gate_resistance``, of which 1.58 Ω is the fingers' own, because each finger's licon and poly run to the bars stay in series, so the LNA layout must cut those or count the rest in the NF budget (row ``islib:cell:lna``). The noise bench at every corner (``signoff sim signoff/lna.toml noise --schematic`` on commit d0d3182) reads 3.02 to 5.19 dB, and ``studies/lna_attempts`` gives the per-device shares at ff_hot (M3 NMOS 1.324 of F - 1 = 2.304), three attempts (best 4.84 dB at ff_hot), the S11 and NF front, and the gate resistance put back (+0.19 dB), in ``doc/lna_design.md``. The row stays unmet on ``lna:spec:nf``.
   * - 16
     - A mirror whose output is a multi-finger device and whose reference is one finger of another width held its ratio only within 0.76 to 1.30 over the corners.
     - wrong figure
     - Every mirror is built from unit devices, the reference included.
     - The ``Mirror`` dataclass builds input and output from one unit and places the units by ``islib.placement``. ``test_mirror_holds_its_ratio_over_its_window`` sweeps the output of ``mirror_n`` and ``mirror_p`` over the window that the LNA gives it at tt, ss_hot and ff_cold, asks for 4 and 2 within ±8 % everywhere and within 0.1 % where OUT crosses V(IN) (row 28), and ``test_mirror_drawing_follows_its_row`` reads each unit's drain from the layout's metal. ``studies/lna_attempts`` prints the LNA's branch currents at every corner from the operating point (M2 1.01 to 1.05 mA, M3 NMOS 6.77 to 7.88 mA); the supply bench itself prints only the supply current and node voltages.
   * - 17
     - ngspice ignored ``m=`` on the kit's res_high_po and cap_mim_m3_1 subcircuits, so a parallel pair simulated as one device.
     - wrong figure
     - Parallel resistors and capacitor units are repeated instances, on the kit's subcircuits as on ours.
     - ``tests/test_views.py::test_no_multiplier_on_instances`` holds every netlist of ours free of ``m=``. ``tests/test_resistor.py::test_resistance_at_tt`` and ``tests/test_mim.py::test_capacitance_matches_the_hand_value`` hold each resistor and capacitor of the library cells to its hand value in ngspice, so a repeat that ngspice ignored would show as a factor of 2 or more. ``tests/test_lna_netlist.py`` does the same for every resistor and MiM capacitor of ``cells/lna.spice``.
   * - 18
     - With RFOUT at 0.72 V at ss_cold and M2 at a low current density, IIP3 fell to -11 to -13 dBm in the first study designs.
     - blocks iip3
     - RFOUT sits at 0.85 V or more at every corner, and M2 runs dense enough that its IM3 stays a minor share.
     - ``tests/test_lna_supply.py`` holds RFOUT at 0.85 V or more at every corner from the supply bench (1.19 V at least, ss_hot). The iip3 bench at every corner (``signoff sim signoff/lna.toml iip3 --schematic`` on commit 8932b67) reads -10.98 dBm at ss_hot and misses the row at four corners; ``studies/iip3_levers`` and ``doc/lna_design.md`` (Large-signal benches) show that no single change of R_L3, M2 or the cascode bias moves ss_hot by more than 0.3 dB. The row stays open on ``lna:spec:iip3``.
   * - 19
     - The best NF point runs M3 at about twice the cancelling ratio, so a null sweep of IB2 over ±50 % finds no null, which the first plan counted as an error.
     - wrong figure
     - IB2 is swept from a quarter of nominal to four times nominal, and the bench prints whether the null lies inside the sweep. The residue is a stretch row.
     - ``benches/null.sp`` sweeps IB2 from 6.25 to 100 µA in 17 steps and prints ``null_inside``. ``tests/test_measure_null.py`` holds the null search on values whose least lies at either end, and on a stand-in whose null lies past each end of the sweep. On the schematic the null lies inside the sweep at all seven corners, at 25 to 50 µA (sign-off run on commit 0126865).
   * - 20
     - The netlist writer left the gate edges out of ps and pd, but the kit's models set ``permod = 1`` and subtract W themselves, so every inner sidewall was clipped to zero and the source capacitance of ``mos_n`` read 2.3 % low.
     - wrong figure
     - Each region's share of area and whole perimeter, gate edges included, goes to the gates beside it.
     - ``tests/test_views.py::test_junctions_by_hand`` (first, inner and last finger and both dummies at an even and an odd finger count) and ``test_perimeter_holds_the_gate_edges``, and ``studies/junctions`` against Magic's extraction (run outside CI).
   * - 21
     - The VG2 stack as first written had a current source at each end, so S2 settled where the two currents met: 0.28 V at tt and 0.14 to 0.59 V at ±2σ mismatch by hand, and with the cascode on VG2 the M3 NMOS lost its V_DS.
     - wrong figure
     - One current runs through the stack: the M2 replica stands on a triode nfet gated from VG2 or on a res_high_po, and the PMOS mirror stays saturated at four times IB2.
     - Not written yet: a 30-sample mismatch run of the supply bench that reports S2 and holds the sink in saturation in every sample, on row ``islib:bench:supply``.
   * - 22
     - Seven fault entries each extract the patched LNA. At 6 min each that is 42 core-minutes, and CI would end near 64 min on 2 cores. The budget also counted 10 entries where 9 are listed.
     - wrong figure (CI budget)
     - One RC extraction of ``lna`` is held to 2.5 min on one core through the MiM unit count, measured with the first layout, and each fault builds only its patched GDS.
     - Not written yet: the stage times that ``.ci/run`` prints once the LNA layout exists, on row ``islib:cell:lna``.
   * - 23
     - With the specification's source connected straight to RFIN and no block outside the chip, RFIN falls to 0.17 V, the M1 NMOS turns off, 3.4 mA flows into the source and S11 is -5.2 dB.
     - blocks s11
     - Each path from RFIN is coupled on chip, and RFIN sits at 0 V DC through a 44 kΩ res_xhigh_po.
     - ``benches/ac.sp`` and ``benches/supply.sp`` put the source straight into RFIN. At every corner RFIN reads 0 V with no DC current into the source (``tests/test_lna_supply.py``, and the sign-off run of the supply bench on commit d0d3182), and S11 is met on the schematic (-11.63 dB at worst). Layout and extraction stay open on row ``lna:spec:s11``.
   * - 24
     - With the feedback via open, X1 goes to VDD and M2 stays biased, because its source is AC-coupled. The plan's mechanism and its gain estimate (+1.4 dB against about +2.6 dB) were wrong.
     - minor
     - The plan's text and the patch's comments say what happens. lvs and spec:s11 catch the fault, and spec:gain stays a listed miss.
     - Not written yet: the fault's entries in the sign-off run, on row ``islib:fault:m1_via_open``.
   * - 25
     - M2 does not stay in strong inversion on a -25 dBm two-tone swing (0.04 to 2 mA at the peaks), so its IM3 slope is near 2 and it gives about 27 % of the IM3 at -30 dBm.
     - minor
     - The plan no longer claims strong inversion, and the bench's slope check of 3 ± 0.3 stays as it is.
     - ``islib/measure/iip3.py`` refuses an IM3 slope outside 2.7 to 3.3, and ``tests/test_measure_iip3.py`` holds a slope of 2, and 3.31 and 2.69 just outside, as refused. On the schematic the slope reads 2.96 to 3.20, except at ff_hot, where 2.69 is refused (sign-off run on commit 8932b67).

Review of the matched primitives
--------------------------------

A review of the landed mirror, inverter, resistor and MiM cells read and rebuilt them, ran them in ngspice at every corner, extracted them with Magic in RC mode, and drew 37 single-edit mutants of the generators. It found no wrong cell, but three matching weaknesses, two gaps in the tests and one feature that the revised plan needs (rows 26 to 30). The contact count that row 29 asked for found one more weakness in the MOS strip, which is mended with it.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 28 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 26
     - ``Mirror(..., ratio=(2, 5), pattern="interdigitated")`` built ``D B B A B B A B D``, whose centroids sit 0.7 of a unit apart (about 1.8 µm for the 2 × 2 µm unit at L = 1 µm), although ``D B B A B A B B D`` is also interdigitated and symmetric. 2:8 and 4:7 did the same.
     - matching
     - The longer runs are handed out in mirrored pairs from the centre, and ``check_pattern`` asks for equal centroids wherever the counts differ and are not both odd. Odd against odd (3:5) keeps an offset of 0.27 of a unit, which the README states.
     - ``tests/test_placement.py``: the rows of 2:5, 5:2, 2:8, 8:2, 4:7 and 7:4, five asymmetric rows that keep the run rule (refused), the rows without a symmetric form (accepted), and the sweep of every ratio up to 12:12. ``studies/sweep`` cells ``sweep_mirror_n_2_5`` and ``sweep_mirror_p_7_4`` pass DRC and LVS.
   * - 27
     - In ``res_ratio`` the track assignment took A1 to the second bottom track through a longer li stub. Magic's RC extraction gave 51.0 Ω on A1 and 41.0 Ω on B1 against 39.9 Ω on the other terminals, about 0.85 % of systematic error in R2/R1 and R3/R1. A one-edit change that let a VSS met1 piece run over every top head passed every test and the sign-off.
     - matching
     - Every head has the same li stub and mcon row and runs out on met1 to the depth of the outermost track, where a via row lands it on its met2 link or pin. The taps are joined by a met2 strap beyond the bottom tracks, so no VSS met1 lies over an active segment. Every terminal of ``res_ratio`` now reads 42.54 Ω, and R2/R1 and R3/R1 are within 0.10 %. The 2.85 µm 1:1 pair keeps 0.35 % from its met2 links, which span three pitches against one.
     - ``tests/test_resistor.py`` (``check_equal_heads`` and ``check_vss_clear`` on ``res_ratio``, the 1:1 pair and every probe, and the planted layouts of ``tests/cases/resistor_faults.py``, which must fail). ``studies/res_wiring`` (Magic RC extraction, run outside CI, before and after).
   * - 28
     - ``test_mirror_holds_its_ratio`` held OUT at V(IN), so a mirror of any length passed it. ``mirror_n`` reads -5.9 % at V_OUT = 0.3 V and +4.1 % at 1.2 V at tt.
     - test gap
     - Each mirror is swept over the window that the LNA gives it (0.3 to 1.2 V for an NMOS mirror, 0.4 to 1.4 V for a PMOS one) and held within ±8 % of its ratio, the most that the gain and supply-current margins at ff_hot can take. The README gives the figures and each mirror's output resistance.
     - ``tests/test_netlist_sim.py::test_mirror_holds_its_ratio_over_its_window`` at tt, ss_hot and ff_cold, ``test_mirror_output_resistance_matches_the_kit_device``, and ``tests/test_mirror_window.py`` (a point just past the tolerance, the worst point in both orders, garbled sweeps).
   * - 29
     - Raising licon.2 from 0.17 to 0.19 µm in ``islib/tech.py`` passed every test and the sign-off, although every MOS contact column lost a cut. The count then showed that the strip held one licon fewer than the rules allow at W = 4 µm (licon.5c along the column where licon.5a does) and one mcon fewer at W = 1 and 2 µm (mcons only over the licon run).
     - test gap
     - Each rule value is held to the kit's KLayout deck or Magic's tech file, read at test time, or marked as taken from the periphery rules. The strip uses licon.5a along its columns, fills the li with mcons and moves the dummy-gate contacts down to keep li.3.
     - ``tests/test_rules.py`` (the decks, garbled and missing decks, and the ``licon_space_raised`` patch applied to a copy), and the contact counts of ``tests/test_mos_layout.py`` on every cell and on probes from 0.42 to 10 µm.
   * - 30
     - In the revised plan each gate of M1 is coupled and biased on its own, but ``InverterPair`` joined its gates.
     - blocks the LNA's M1 bias
     - ``InverterPair`` takes joined (IN) or split (INN and INP) gates with one drain net. ``inverter_m1`` is redrawn at the budget table's M1 (41 × 4 µm NMOS, 19 × 4 µm PMOS, L = 0.15 µm) with split gates, and ``inverter`` stays joined for the crystal-oscillator core.
     - ``tests/test_matched_layout.py::test_split_gates_reach_their_own_half`` (INN and INP traced through met1, li and poly to their own gates, one OUT), ``tests/test_inverter_sim.py`` (the pair's current against the kit fingers alone in a second run), and ``studies/sweep`` cells ``sweep_inverter_split_min`` and ``sweep_inverter_split_wide_p``.

Third review
------------

A third design review read the plan's section on the LNA layout. Its rows that the project has acted on so far follow, numbered on from this table, with the third round's own number in brackets.

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 28 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 31 (27)
     - The ring check read labels at every depth. A library ``mos_n`` inside a ptap ring on VSS, with its body rail joined to the ring, failed as "ptap ring on VSS is shorted to B", so the LNA's core and n-well rings would fail although correct, and a ring tied only by a child's label passed. The check's joins through vias had no test, so a mutant that dropped them passed, poly across a tap was not a gap to it, and the n-well edges of ``ring_dnw`` and the resistor taps' psdm were held only by the committed views.
     - breaks a check
     - Only labels placed in the checked cell name a net, as a tie or a short. Tap under poly counts as missing.
     - ``tests/test_rings_hierarchy.py`` (a child's B label on the ring's net passes, a top label of another net on the ring fails, a ring labelled only in a child fails, ``ring_dnw`` beside ``mirror_p`` with no metal to its taps fails), ``tests/test_rings.py`` (rings tied only through via and via2 pass and fail with the via removed, which also catches the mutant; poly across the tap of ``ring_ptap``, ``ring_ntap`` and both taps of ``ring_dnw`` fails), and ``tests/test_ring_rules.py`` (every rule-set geometry of the ring and resistor generators measured on fresh layouts, each rule moved by one grid step fails). ``make check-rings`` passes every library cell as before.
   * - 32 (26)
     - The router's A* broke ties by insertion order, so every point in the box between two terminals tied on its estimate and was expanded. route_demo's two parts routed in 5.1 s at 200 µm apart in x and 50 s at 90 × 90 µm, and stopped at the 4,000,000-point limit after 94 s at 120 × 120 µm.
     - blocks the layout
     - Ties go to the point nearest the goal. The coarse grid for long nets is not built. In the review's placement the last net, CIN, still searches 2.45 million points of the 4 million limit behind the other six, so the LNA layout may need it.
     - ``tests/test_route_search.py`` routes nets 120 µm apart in x and y, and 200 µm in x or y, within 100,000 points (about 6,000 used at 120 × 120 µm), and round a wall. The route probe's ``l_diagonal_250`` (250 µm in x and y) and ``a_block_scale`` (the review's placement with seven nets) record points and time (``studies/route_probe/README.md``).
   * - 33 (28)
     - The router kept only met3 away from a MiM plate, so a supply on met2 could cross the 9.1 pF M3 coupling plate and add about 92 fF at a node 12 Ω from RFIN.
     - blocks s11
     - Every plate with a margin of 0.4 µm (m3.3d) is a keep-out on met1 to met4 for every net but the plate's own two. Supplies round the capacitor field and the Miller-weighted RFIN allowance belong to the LNA layout, which is not drawn yet.
     - ``tests/test_route.py``: a wire of another net goes round a plate on met1 and on met2 (both fail on the earlier router), and the plate's own nets land on their top and bottom plates. The route probe's MiM cases and assemblies pass DRC and LVS.

Findings on the documents
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 40 10 28 18

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 34
     - The LNA documents claimed S11 holds with plates and 0.2 pF, and omitted the reference currents, RFOUT's load, the bandwidth's reference and instability below the band.
     - misleads users
     - README port table, ``doc/lna_design.md`` corrected.
     - None, documents only.
