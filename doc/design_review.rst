Design review
=============

The plan was reviewed before design, a second review of the plan followed, the first cut was reviewed once it ran, the drawn core was reviewed once it was signed off, and the explicit core and the split-ground core were each reviewed once. Each table keeps the failing case, its severity, the fix as built and the run that covers it. The results of the first tables are from the clean-clone CI run of commit 98805f4 on 2026-12-22, taken on the extracted core, and each later table names its own run.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - ID
     - Failing case
     - Severity
     - Fix as built
     - Covering run and result
   * - R1
     - A start-up released by a base voltage leaves the PTAT core near 0.2 pA at ss_cold, and it takes 0.1 to 0.2 s to climb.
     - serious
     - The start-up is released by current. A sense leg on PBIAS drives an rhigh resistor and an inverter, which pulls PBIAS down until the sense current passes its trip point.
     - ``startup`` bench at five corners with 10 ns and 100 us ramps. The PTAT ratio is 1.006 to 1.032, and it is 1.008 at 1.14 V and -20 C. The worst settling time is 0.19 us (ss_hot) against 2 us. Met.
   * - R2
     - Switching leg gates between VDD and PBIAS lifts PBIAS and unbiases the LNA after an LP to HG change.
     - serious
     - Drain switches are placed in the leg fingers, and every leg gate stays on PBIAS. A 1.4 pF MIM holds PBIAS to VDD. The high-gain leg fingers have half the mirror's W and L, and the mode inverter gives edges of 70 to 110 ns (case C6).
     - ``mode`` bench at ss_cold, tt and ff_hot. Q1 and Q3 recover within 5 % in 0.15 us at worst, and the PTAT ratio stays within 0.971 to 1.067. Met.
   * - R3
     - Q2 and Q3 at 0.1 mA per emitter lose fT at ss_hot, so the LP S21 falls to 3 to 6 dB.
     - serious
     - Q2 and Q3 have three unit emitters each and run 0.6 mA in LP (0.2 mA per emitter).
     - ``sp`` bench at five corners. The LP S21 is 7.87 dB and the HG S21 is 17.9 dB, both at ss_hot. Met.
   * - R4
     - In LP, Q1's Miller capacitance detunes the input, and S11 reaches -7.2 dB.
     - serious
     - The match was sized with the real Q2 behind Q1 in both modes, a fixed MIM (Ct1) across Lc1 dominates Q1's tank, and a 400 ohm resistor across Lc1 damps it.
     - ``sp`` bench, both modes at five corners. The worst S11 is -10.51 dB (ff_cold, LP). Met, and the -10 dB stretch row is met too.
   * - R5
     - One small and eight large PTAT instances give a 5 % sigma on the PTAT voltage, so 30 samples rarely all pass.
     - serious
     - The PTAT had 4 and 32 unit instances with 4 dummies. The explicit layout's extraction put two of the 30 seeds at 1.105 and 1.120, so the groups are now 8 and 64 units (see D4).
     - ``startup_mismatch``, 30 seeds in both modes. The ratio is 0.972 to 1.076. Met.
   * - R6
     - The NF budget grows past 6.5 dB at ss_hot.
     - serious
     - Q1 has eight unit emitters at 3.0 mA, and its base is fed through 2 kohm, so the NF at tt is 3.6 dB and leaves margin for ss_hot.
     - ``noise`` bench at five corners. The worst NF is 5.46 dB (ss_hot), and the worst over 30 mismatch seeds at tt is 3.93 dB. Met.
   * - R7
     - The RF devices run hotter than their references, so the HG current sits above the emitter ratio.
     - minor
     - This is carried in the current budget.
     - ``idd_hg`` from the ``startup`` transient with self-heating on gives 7.51 mA at tt. Met.
   * - R8
     - An open HG pin floats at the inverter's trip point.
     - minor
     - A 200 kohm rhigh pull-down on HG selects LP.
     - ``mode`` bench with HG through 1 Tohm. The supply current is 2.02 to 3.68 mA. The 3.68 mA at ff_hot is above the 3.5 mA LP limit, which the specification sets at tt only. This project row is listed as pending.
   * - R9
     - The stretch rows S11 (-10 dB) and input P1dB (-20 dBm) are at risk.
     - minor
     - The match was centred (R4). The model that gives P1dB is not built.
     - The S11 stretch row is met at -10.51 dB (ff_cold, LP). The input P1dB is not measured.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - Case
     - Failing case
     - Severity
     - Fix as built
     - Covering run and result
   * - 1
     - Single-unit reference HBTs spread the supply current by about 0.22 mA in LP, which puts the 3.5 mA limit 1.2 sigma away. No row sees it.
     - serious
     - The RF currents were retargeted (Q1 3.0 and 1.0 mA, Q2 and Q3 1.6 and 0.6 mA each). Q1's reference has two units.
     - New rows ``idd_hg_mismatch`` and ``idd_lp_mismatch`` over 30 seeds at tt. The worst values are 8.42 mA and 3.09 mA. Met.
   * - 2
     - A configuration of kind models only judges the schematic, so a drawn core with a wiring error would pass.
     - serious
     - The core is drawn (``layout/lvb_core.tcl``). Every row of ``lugvband`` runs on the extracted core, and ``lugvband_core`` of kind analog holds DRC, LVS and ``core_nf``.
     - ``lugvband_core``: DRC clean, LVS match, ``core_nf`` 5.46 dB at ss_hot. SIGNOFF PASS. A planted layout fault (two PTAT units without emitters) is caught by LVS.
   * - 3
     - A signed model error passes the 1 dB agreement row however far the model reads low.
     - serious
     - The figure ``s21_error_db`` of the ``model`` bench is the absolute difference between the model's and the transistors' S21 at 60 GHz. The model's tests give it errors of +2 dB and -2 dB, and both read 2 dB.
     - ``model_s21`` in the clean-clone CI run of commit b9db4ba: 0.24 to 0.30 dB over the five corners, model above the transistors. Met. The planted fault of a second tank resistor drawn at the first one's length moves it to 1.55 to 2.39 dB, and the row fails.

Review of the first cut
-----------------------

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - Case
     - Failing case
     - Severity
     - Fix as built
     - Covering run and result
   * - C1
     - mu missed at three of ten corner and mode points (0.885 at ff_cold in HG, -1.27 at ff_cold and ff_hot in LP), with S11 above 0 dB at 46 GHz in LP. Seed 25 over mismatch had mu of 0.987 in band.
     - serious
     - Resistors across the collector coils (400, 900 and 975 ohm). The one across Lc1 removes the negative input resistance that Cmu makes of Q1's inductive tank below the band.
     - ``sp`` bench: mu is 1.095 at worst (ss_hot), and 1.28 at worst in band (ff_cold, LP). New row ``mu_mismatch``: 1.103 at worst over 30 seeds in both modes. Met.
   * - C2
     - mu at 1 GHz was 1.0002 at every corner, because both ports were lossless reactances there, so the table's worst value said nothing about the band.
     - minor
     - A 1 kohm pull-down on RFOUT gives the blocked output a DC path and real loss below the band. The ``sp`` bench also prints ``mu_band_min`` (57 to 64 GHz) and ``mu_min_ghz``.
     - ``sp`` bench: the floor is 1.095 to 1.117 at 1 GHz, and mu in band is 1.28 to 2.53 over the corners and modes.
   * - C3
     - HG S21 ran from 18.6 to 30.5 dB and LP S21 from 7.0 to 17.9 dB over the corners, so the LP row had 0.96 dB of margin.
     - serious
     - The spread comes from the HBT corner, not the bias. At tt with only the HBT corner moved, S21 in HG moves from -4.0 to +4.3 dB (a scratch sweep of the sp deck, schematic), because the kit's wcs and bcs cards shift the transit time by 11 % and the junction capacitances by 13 to 17 %. Temperature moves it 1.9 dB and the resistor corner 0.6 dB. The PTAT bias holds gm, but nothing in a tuned amplifier holds fT. The spread was not reduced. The tank resistors lower the fast corners by about 3 dB, and the re-centred tanks raise the slow corners.
     - ``sp`` bench: HG S21 from 17.9 (ss_hot) to 28.6 dB (ff_cold), LP S21 from 7.87 (ss_hot) to 15.4 dB (ff_cold). LP margin 1.87 dB. The spread target is not met, and the 8 dB LP target is missed by 0.13 dB.
   * - C4
     - At tt in HG the gain peaked near 50 GHz, and S11 had 0.16 dB of margin.
     - serious
     - The tanks were re-centred with fixed MIMs across all three collector coils, smaller coupling and output MIMs, and coils re-sized on the extracted core.
     - ``sp`` bench: the gain peaks at 57.5 to 60.5 GHz in HG and 60 to 64 GHz in LP over the corners. Worst S11 -10.51 dB, NF 5.46 dB at ss_hot.
   * - C5
     - The tone bench read 14.9 dB at ss_hot where S21 was 18.6 dB, from the integrator's damping at a 30 ps step.
     - serious
     - Coarse steps through the settling, a pacer that holds the step near 0.1 ps in the tone window, a 0.3 ps step guard in the measurement, and a -50 dBm tone.
     - ``tran`` against ``sp``: 23.64 against 23.66 dB at tt, and within 0.04 dB at every corner. Met.
   * - C6
     - The PTAT ratio left its window after an HG edge (0.894 at tt, 1.144 at ff_hot).
     - minor
     - Second attempt, dump switches, broke the LP current budget (3.56 mA at tt). Third attempt, half-size high-gain legs and a slow mode inverter, kept the current.
     - ``mode`` bench at ss_cold, tt and ff_hot: 0.971 to 1.067. Met. ``make crossings``: 0.965 to 1.069.

Review of the drawn core
------------------------

The results in this table come from the clean-clone CI run of commit fcbb184 on 2026-12-23, on the extracted core with the strap inductors in every bench, unless a row names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - ID
     - Failing case
     - Severity
     - Fix as built
     - Covering run and result
   * - D1
     - A 100 ps HG edge pushed Q1 from 2.98 to 11.05 mA, and the other edge dropped it to 21 uA. The HG spine ran between VB23 and Q1's reference base, a node of 8 kohm.
     - serious
     - HG, its pull-down, the mode inverter and the inverted line stay at the bottom edge of the bias block, with VSS beside, above and below them. The reference HBTs and their base resistors stand beside the RF devices in the RF block. In the extracted core of that run, HG couples to none of PBIAS, VB1, VB23, vbq and ep, and the inverted line couples 2.3 fF to VB1 and 1.5 fF to VB23 inside the drain switches.
     - New rows ``mode_kick_low`` and ``mode_kick_high`` of the ``mode`` bench, which now drives HG with 100 ps edges, at ss_cold, tt and ff_hot. Q1 stays within 0.918 (ss_cold) and 1.091 (tt) of its settled currents, against 0.8 and 1.2, where the previous layout gave 0.0002 and 3.40 at tt. Met.
   * - D2
     - Q1's collector bus, the VSS spine, the VDD bar and Q1's Metal1 stubs carried more than the kit's current limits.
     - serious
     - Every DC path is drawn with its current at ff_hot in high gain (``make currents``, schematic) beside it. ``make layout`` runs ``layout/check_layout.py``, which holds each wire's width and each via stack's cuts in the written GDS to the limits of the Process Specification with 20 % margin and fails naming the path. Rf1 was widened for its contacts.
     - ``make layout`` in that run: 1,217 paths pass, the tightest (Q1's left ground return on Metal2) 24.7 % above its current at ff_hot. The datasheet lists every path.
   * - D3
     - The extraction holds capacitance only, and each tank returned to a VSS bar at the top of the core through one 0.6 um spine. 25 pH at E1 alone moved S11 at tt from -15.3 to -10.2 dB.
     - serious
     - Each stage stands on a Metal1 and Metal2 ground mesh tied to its emitters, substrate ties and filter MIM frame, with its tank parts at its collector and its coil pins at the top edge. The straps that remain (2.2 to 15.2 pH each, 13 in all) are estimated with the partial self-inductance of a rectangular bar and placed in series at the coil pins (``spice/lvb_straps.spice``). A test holds that file to the drawing's lengths and widths. The coils were re-centred with the straps in place.
     - Every bench includes the straps. Worst HG S21 18.04 dB (ss_hot), NF 5.62 dB (ss_hot), S11 -11.99 dB (ff_cold, HG), LP S21 7.78 dB (ss_hot), mu 1.095 (1.25 or more in the band). ``make crossings`` at the same commit holds mu at 1.095 at all eight crossings, after Le was raised against an instability at ff_slowpass_cold. Met.
   * - D4
     - The layout script read the netlists, sorted devices into rows and assigned tracks and spines.
     - serious
     - ``layout/lvb_rf.tcl`` and ``layout/lvb_bias.tcl`` place every device by name at chosen coordinates and draw every wire, and ``layout/lvb_core.tcl`` joins them. No script reads a netlist. The PTAT units are a typed-in 11 by 10 common-centroid grid with a dummy ring, the mirror and legs and the high-gain legs are two interdigitated arrays with dummies, and each reference HBT stands beside the device it mirrors.
     - ``lugvband_core``: DRC clean, LVS match, ``core_nf`` 5.62 dB at ss_hot. SIGNOFF PASS. The planted PTAT fault is caught by LVS.
   * - D5
     - Low-power S21 at ss_hot over mismatch reaches 4.95 dB, and S11 at ff_cold reaches -8.57 dB.
     - serious
     - Stages 2 and 3 each have a reference unit, RR, decoupling MIM and pair of legs of their own, so the reference's area spread no longer moves both stages together (design failures, "Shared reference of stages 2 and 3"). The low-power gain was not made less sensitive to current, because the low-power supply budget over mismatch leaves no room for more current.
     - Rows ``lp_s21_mismatch_slow`` and ``s11_mismatch_fast`` in the clean-clone CI run of commit 9f90aa1: low-power S21 at ss_hot over 30 seeds 6.35 dB at worst (sigma 0.78 dB), S11 at ff_cold over 30 seeds in both modes -9.53 dB at worst. Both met.
   * - D6
     - The compression model clips only at the knee and reads 5 dB above the transistors.
     - serious
     - The transistors' input P1dB is measured at every corner by the ``p1db`` bench, from the operating point. The model scales each stage by the current gain that its lone device keeps under drive, and clips its collector at the isothermal knee and breakdown. It now reads 1.4 to 2.5 dB below the transistors, and ``model_p1db`` stays pending after three attempts (design failures).
     - Rows ``p1db`` and ``model_p1db`` in the CI run of commit defdc61.

The review's minor remarks were handled as follows. QR23 now stands between Q2 and Q3, and QR1A and QR1B beside Q1. The high-gain legs ML1B and ML23B are interdigitated in an array of their own with dummies. S22 in the band and the ``open_idd`` row were not changed. The model's noise was traced and left as it is. At tt in high gain the ``noise`` bench reads 0.45 dB above the model, and no correlated transit-time noise is involved, because ngspice's VBIC computes every noise source on its own and the kit sets no excess phase. The VBIC noise routine of ngspice connects the thermal noise of rbp, the base resistance of the substrate pnp, between the internal and the external emitter, across re. There it reaches the signal, which it would not between its own nodes. This adds 0.33 dB to the bench's figure at tt. The other 0.12 dB is how the kit and the fitted hybrid-pi split the noise of the base resistance, the collector current and the collector resistance. The bench's NF is therefore about 0.3 dB pessimistic, and the NF rows are judged on it as it is (single-point ``.noise`` runs of the bench on the extracted core and of the lone stage 1 and 2 devices at tt, outside CI).

Review of the explicit core
---------------------------

The results in this table come from the clean-clone CI run of commit 6a258d5 on 2026-12-23, on the extracted core with the split grounds, the straps and the ground network in every bench, unless a row names another run. E3 and E5 come from the clean-clone CI run of commit 9f90aa1.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - ID
     - Failing case
     - Severity
     - Fix as built
     - Covering run and result
   * - E1
     - Both ports' grounds and every stage shared one ideal VSS node, while the drawn core reached the outside ground through one pin that both loops passed through.
     - serious
     - Only VSS taps the substrate. The stage grounds G1 to G3 are nets of their own on Metal2, joined by short bars drawn in ``lvb_joins`` beside the core. RFIN lands beside E1, so its ground lands on GIN with Le's return, and RFOUT's ground lands on GOUT beside it. Every bench places ``spice/lvb_ground.spice``, whose links come from the drawn and planned geometry (README, Layout), with a parameter that scales them all. LVS checks the nets.
     - ``lugvband_core``: LVS matches with the split nets, and ``core_nf`` passes (``signoff run`` after commit e18b2ad, whose DRC fix the CI run of 6a258d5 lacked). New rows ``mu_ground_doubled`` and ``s11_ground_doubled`` with every link doubled at tt and ff_cold: S11 -11.43 dB at worst, met; mu met at tt in both modes and at ff_cold in high gain, and -1.146 at ff_cold in low power, pending with three attempts (design failures).
   * - E2
     - Ct and Rs landed on the VC strap 5 um below the coil pin and Cd at its foot, so the benches put the whole strap inside the tank.
     - serious
     - Each tank lands on a pin of its own (VC1 to VC3), each filter on its own strap (VF1 to VF3), and the coil's cold end joins them. The strap check finds every landing on a strap in the GDS and fails on one that the strap file does not hold. The tanks and input were re-centred (Ct1 5.8 um, Lb 100, Le 9, Lc1 72, Lc2 90 and Lc3 88 pH, Q of 15 and k of 0.7 kept).
     - ``tests/test_straps.py``: the planted landing of ``tests/cases/straps_tank_on_filter_strap.patch`` fails on VF1, and the drawing agrees with both files. Every binding row met: HG S21 18.39 dB, NF 5.67 dB, LP S21 8.25 dB (ss_hot), S11 -11.05 dB (ff_cold), mu 1.095.
   * - E4
     - The current check held nominal currents, so Q2's and Q3's collector buses and every unit's stub exceeded the kit's limits at the mean plus three sigma.
     - serious
     - Every DC path is drawn for the mean plus three sigma of 30 samples at ff_hot in high gain on the extracted core (``make currents``, ``doc/currents.rst``). The C2 and C3 buses are 2.25 um wide, the unit stubs 1.5 um with two columns of cuts, E1's and C1's TopVia1 pads larger and C1's buses wider.
     - ``make layout`` in the CI run: 1,229 paths pass, the tightest C1's left bus, 21.4 % above its current.
   * - E3
     - Low-power S21 at ss_hot over 30 seeds fell to 4.84 dB, because one reference unit served both Q2 and Q3.
     - serious
     - QR2 stands beside Q2 and QR3 where QR23 stood, each with its own RR, CB and legs (ML2A, ML2B, ML3A and ML3B, each the size of the leg it replaces), fed on its own Metal4 track and returned on its own Metal3. Q2's and Q3's currents now correlate at 0.23 instead of 0.68 over the seeds. The second set of legs costs 0.20 mA in low power and 0.53 mA in high gain at tt.
     - Row ``lp_s21_mismatch_slow`` (30 seeds at ss_hot): 6.35 to 10.64 dB, sigma 0.78 dB, met. ``idd_lp_mismatch`` 3.26 mA and ``idd_hg_mismatch`` 8.88 mA at worst, met. ``lugvband_core`` SIGNOFF PASS.
   * - E5
     - S22 in the band reached -2.03 dB at 57 GHz, with the output matched near 64 GHz only.
     - serious
     - Not fixed. Three re-matches were tried (design failures, "Output match over the band"). A lossless retune reached -5.72 dB, and a resistive shunt at RFOUT met -8 dB only with low-power S21 at ss_hot under 6 dB, because Q3's output conductance (about its fT times Cmu) moves with mode and corner. The output is left as it was.
     - Rows ``s22`` and ``s22_stretch`` at every corner in both modes, with the ``sp`` bench printing the worst S22 in the band and its frequency: -2.10 dB at 57 GHz at ff_cold in low power, pending.

The review's minor remarks were handled as follows. Le's tap is now GIN's landing, a TopMetal2 pad whose link to G1's pin (1.72 pH) is in the network. The wide, short returns (G2, G3) and the joins are valued with Hoer and Love's exact formula for a rectangular bar, which holds at any aspect ratio, and every strap uses it too. RFIN still reaches only Cin, so the pad's ESD path lies outside the IP. The RFOUT pull-down now returns to stage 3's ground beside RFOUT's landing.

Review of the split-ground core
-------------------------------

The split-ground core with a reference for each stage (commit bc6c1e8) was reviewed once, with scratch decks made from its sign-off run's netlists. The results in this table come from the signoff run of commit 5ef0118 on 2026-12-24, on the extracted core with the bypasses, the straps and the ground network in every bench, unless a row names another run. G3, G4 and G5 of that review concern the gain-step mode. That mode is not built, and they stay open for it.

.. list-table::
   :header-rows: 1
   :widths: 6 28 8 28 30

   * - ID
     - Failing case
     - Severity
     - Fix as built
     - Covering run and result
   * - G1
     - Every bench held VSS at the reference, and VSS joined G1 and G2 through 0.008 pH. With the ports' grounds GIN and GOUT at the reference and VSS reaching it through an inductor, as through a supply pad, mu at ff_cold fell to 0.940 to 0.974 (100 pH to 2 nH, 46.5 GHz), because every stage reached the reference through the same links from GIN to G1 and from G3 to GOUT.
     - serious
     - Each tank's cold end has a bypass MIM to the return of its own stage's emitters: Cb1 (two MIMs over Q1, 1.03 pF) from VC1 to GIN, whose top plate on TopMetal1 is where Le's cold end and the input pad's ground land, and Cb2 and Cb3 (0.54 and 0.57 pF) over Q2 and Q3 to their meshes through the new core pins GT2 and GT3. The collector buses run on Metal3 and the base buses on Metal4 under the plates. The returns under each channel between the stages are links of the ground network (``G1_CHANNEL``, ``G2_CHANNEL``), no longer ideal nodes. Every bench takes both groundings through its parameter ``ground`` (``spice/lvb_reference.spice``): VSS at the reference, or GIN and GOUT at the reference with VSS through 500 pH.
     - Rows ``mu_vss_floating`` (1.105 at worst, tt in low power) and ``mu_vss_floating_doubled`` (1.105 at worst) at tt and ff_cold in both modes: met. LVS of ``lugvband_core`` matches with the bypasses (SIGNOFF PASS). ``make ground-margin`` (the sp bench at ff_cold in both modes and groundings with the links scaled by 1 to 5, commit 5ef0118): mu holds up to twice the links, and first falls to 1 at three times (0.952 in low power with the ports' grounds at the reference).
   * - G2
     - With every ground link doubled, mu was -1.148 at 44 GHz at ff_cold in low power, because stage 1's tank reached Le's return through about 28 pH.
     - serious
     - Cb1 closes stage 1's tank on GIN beside Le's return. Its size came from the sp bench at ff_cold with the links doubled in both groundings: 0.53 and 0.65 pF over one half of Q1 left mu at -0.45 and -0.14, so it covers both halves (design failures, "Stage 1's bypass over one half of Q1"). The tanks were re-centred around the bypasses and the mismatch samples of least gain and most current (design failures, "Retune around the mismatch samples of least gain and most current").
     - Row ``mu_ground_doubled`` at tt and ff_cold in both modes: 1.032 at ff_cold in high gain, met, and ``s11_ground_doubled`` -12.15 dB, met. The planted fault ``tests/faults/bypass_dropped.patch``, which drops Cb1 from the drawn core, fails ``mu_vss_floating_doubled`` at 0.980 (ff_cold, high gain).

The review's remark on the output match was taken up: a resistive part at RFOUT with Cout, Ct3, Rs3 and Lc3 retuned, and more low-power current in Q3, were tried on the bypassed core and recorded (design failures, "Output match over the band, second round"). The best reached -7.53 dB, with the high-gain S21 at ss_hot 2.8 dB lower and more low-power current than the current rows over mismatch allow, so S22 (-2.51 dB at 57 GHz at ff_cold in low power) stays pending with the row ``s22``.
