Design review
=============

The plan was reviewed before design, and a second review of the plan followed. The table keeps each failing case, its severity, the fix as built and the run that covers it. Every result is from the clean-clone CI run of commit 3b5f732 on 2026-12-22, taken on the schematic.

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
     - ``startup`` bench at five corners with 10 ns and 100 us ramps. The PTAT ratio is 1.006 to 1.032, and it is 1.008 at 1.14 V and -20 C. The worst settling time is 0.41 us (ss_hot) against 2 us. Met.
   * - R2
     - Switching leg gates between VDD and PBIAS lifts PBIAS and unbiases the LNA after an LP to HG change.
     - serious
     - Drain switches are placed in the leg fingers, and every leg gate stays on PBIAS. A 1.4 pF MIM holds PBIAS to VDD.
     - ``mode`` bench at ss_cold, tt and ff_hot. Q1 and Q3 recover within 5 % in 0.33 us at worst, so that part is met. The PTAT ratio still leaves its window for a few hundred ns after an edge (0.894 at tt, 1.144 at ff_hot). That is missed and listed as pending.
   * - R3
     - Q2 and Q3 at 0.1 mA per emitter lose fT at ss_hot, so the LP S21 falls to 3 to 6 dB.
     - serious
     - Q2 and Q3 have three unit emitters each and run 0.6 mA in LP (0.2 mA per emitter).
     - ``sp`` bench at five corners. The LP S21 is 6.96 dB and the HG S21 is 18.6 dB, both at ss_hot. Met.
   * - R4
     - In LP, Q1's Miller capacitance detunes the input, and S11 reaches -7.2 dB.
     - serious
     - The match was sized with the real Q2 behind Q1 in both modes, and a fixed MIM (Ct1) across Lc1 dominates Q1's tank.
     - ``sp`` bench, both modes at five corners. The worst S11 is -8.16 dB (ff_cold, HG). Met against -8 dB, and the -10 dB target is missed.
   * - R5
     - One small and eight large PTAT instances give a 5 % sigma on the PTAT voltage, so 30 samples rarely all pass.
     - serious
     - The PTAT has 4 and 32 unit instances with 4 dummies.
     - ``startup_mismatch``, 30 seeds in both modes. The ratio is 0.968 to 1.070. Met.
   * - R6
     - The NF budget grows past 6.5 dB at ss_hot.
     - serious
     - Q1 has eight unit emitters at 3.0 mA, and its base is fed through 2 kohm, so the NF at tt is 3.6 dB and leaves margin for ss_hot.
     - ``noise`` bench at five corners. The worst NF is 5.46 dB (ss_hot), and the worst over 30 mismatch seeds at tt is 3.74 dB. Met.
   * - R7
     - The RF devices run hotter than their references, so the HG current sits above the emitter ratio.
     - minor
     - This is carried in the current budget.
     - ``idd_hg`` from the ``startup`` transient with self-heating on gives 7.53 mA at tt. Met.
   * - R8
     - An open HG pin floats at the inverter's trip point.
     - minor
     - A 200 kohm rhigh pull-down on HG selects LP.
     - ``mode`` bench with HG through 1 Tohm. The supply current is 2.02 to 3.67 mA. The 3.67 mA at ff_hot is above the 3.5 mA LP limit, which the specification sets at tt only. This project row is listed as pending.
   * - R9
     - The stretch rows S11 (-10 dB) and input P1dB (-20 dBm) are at risk.
     - minor
     - None yet. The model that gives P1dB is not built.
     - The S11 stretch row is missed at -8.16 dB (ff_cold). The input P1dB is not measured.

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
     - New rows ``idd_hg_mismatch`` and ``idd_lp_mismatch`` over 30 seeds at tt. The worst values are 8.13 mA and 2.95 mA. Met.
   * - 2
     - A configuration of kind models only judges the schematic, so a drawn core with a wiring error would pass.
     - serious
     - Not built yet. The configuration of kind analog for the extracted core waits for the layout and a locked limits file.
     - Listed in ``signoff/pending`` (``layout_lvb_core``, ``analog_configuration``).
   * - 3
     - A signed model error passes the 1 dB agreement row however far the model reads low.
     - serious
     - Not built yet. The figure ``s21_error_db`` will be the absolute difference between the model's and the transistors' S21 at 60 GHz, and it will be tested with errors of both signs.
     - The rule is in the pending row ``lugvband:spec:model_s21``.
