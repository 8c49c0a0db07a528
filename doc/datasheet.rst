LugVband datasheet
==================

LugVband is a low-noise amplifier IP for the 57 to 64 GHz receive front end of a 60 GHz radio, built in IHP SG13G2. It has three npn13G2 common-emitter stages. The input stage uses base-emitter transformer feedback, so the input reaches 50 ohm with an emitter coil of only 8.24 pH. A self-biased PTAT generator holds the gm of every stage over temperature, and a static pin (HG) selects high-gain or low-power operation. The IP has no digital logic. HG drives a transistor inverter, so there is no RTL, logic testbench or digital flow.

::

               VDD ──┬───────────────┬───────────────┬──────────────┐
                  RC filter 1     RC filter 2     RC filter 3       │
                     VC1             VC2             VC3      ┌─────┴──────┐
                     Lc1             Lc2             Lc3      │ lvb_ptat   │
   RFIN ─Cin─ Lb ─┐  │ C1            │ C2            │ C3     │ ΔVBE/R core│
    25 fF pad   (k=0.7)  ┌─Cc─ B2 ───┤      ┌─Cc─ B3 ─┤       │ + start-up │
                  └ B1 ─Q1           Q2     │         Q3─Cout─ RFOUT      │
                     E1 │            │                │       └─────┬──────┘
                     Le (coupled to Lb)                        PBIAS │
                     VSS            VSS              VSS    ┌───────┴─────────┐
      VB1 ─2k─> B1      VB23 ─2k─> B2, B3             HG ──>│ lvb_bias_dist   │
                                                            └─────────────────┘

Each collector coil has a fixed MIM and a resistor across it, so the tanks move little between the modes and the amplifier stays stable at the fast corners. The coils and the transformer are lumped models outside the drawn core. The drawn core (``lvb_core``) holds the three stages, the bias generator, the bias distribution and the supply filters.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - RFIN
     - input
     - RF input, 50 ohm, DC blocked on chip
   * - RFOUT
     - output
     - RF output, 50 ohm, DC blocked on chip, 1 kohm to VSS
   * - HG
     - input
     - VDD for high gain, 0 V or open for low power
   * - VDD
     - supply
     - 1.14 to 1.26 V
   * - VSS
     - ground
     - substrate and RF ground

The core also brings out the coil nets (INAC, B1, E1, C1 to C3 and VC1 to VC3), because the coils are placed outside it.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Supply
     - 1.14 to 1.26 V
   * - Temperature
     - -20 to 85 C
   * - Source and load
     - 50 ohm, with 25 fF of pad and ESD capacitance at RFIN
   * - Coils
     - Q of 15 at 60 GHz, transformer coupling k of 0.7
   * - Trim
     - none

The coil values that the figures below were taken with are these:

.. list-table::
   :header-rows: 1

   * - Coil
     - Between
     - Value
   * - Lb, transformer primary
     - INAC and B1
     - 143 pH
   * - Le, transformer secondary
     - E1 and VSS
     - 8.24 pH
   * - Lc1
     - VC1 and C1
     - 91.6 pH
   * - Lc2
     - VC2 and C2
     - 108 pH
   * - Lc3
     - VC3 and C3
     - 106 pH

The transformer's dots are at INAC and E1, so Lb, Le and twice the mutual inductance add in the input loop. If you reverse one winding, the input match is lost (S11 of -2.83 dB at ff_cold, extracted, in the planted fault of the CI run of commit b9db4ba).

Using the IP
------------

You place ``lvb_lna`` (``spice/lvb_lna.spice``) with its ports RFIN, RFOUT, HG, VDD and VSS, or you place ``lvb_core`` with coils of your own on its coil nets. The bias starts by itself when VDD rises, so there is no enable pin. Tie HG to VDD for high gain. Tie it to VSS, or leave it open, for low power. You can change HG while the amplifier runs. The stage currents settle within 5 % in 0.15 us at worst after an edge.

Note that the three supply filters (a 36 um MIM of about 1.95 pF after an rsil resistor) are part of each collector tank at 60 GHz. Their 1.4 ohm reactance cost about 1.1 dB of gain at tt against ideal supplies (a deck with ideal supply and bias sources, schematic).

Performance
-----------

Every figure in the table below comes from one ``.ci/run`` on a clean clone of commit b9db4ba with an empty HOME, on 2026-12-22, which took 10 min 21 s. Every row is simulated on the extracted core with the lumped coils around it, and the model row compares the model with those transistors. Min, Typ and Max are taken over the five corners, and the mismatch column is the worst of 30 fixed seeds at tt. ``scripts/datasheet_table.py`` printed the table from that run's report.

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS, HBT, resistors and MIMs
     - VDD
     - Temperature
   * - tt
     - typical
     - 1.20 V
     - 27 C
   * - ss_cold
     - slow
     - 1.14 V
     - -20 C
   * - ss_hot
     - slow
     - 1.14 V
     - 85 C
   * - ff_cold
     - fast
     - 1.26 V
     - -20 C
   * - ff_hot
     - fast
     - 1.26 V
     - 85 C

.. list-table:: Figures over the corners and mismatch
   :header-rows: 1

   * - Row
     - Condition
     - Limit
     - Unit
     - Min
     - Typ (tt)
     - Max
     - Mismatch worst
     - View
     - Status
   * - High-gain S21 at 60 GHz
     - hg=1
     - >= 12
     - dB
     - 17.92
     - 23.66
     - 28.64
     - 21.98 (30 samples)
     - extracted
     - met
   * - High-gain noise figure at 60 GHz, from .noise
     - hg=1
     - <= 6.5
     - dB
     - 2.636
     - 3.782
     - 5.457
     - 3.929 (30 samples)
     - extracted
     - met
   * - S11 from 57 to 64 GHz, both modes
     - hg=0
     - <= -8
     - dB
     - -19.89
     - -18.87
     - -10.51
     - -15.45 (30 samples)
     - extracted
     - met
   * - S11 from 57 to 64 GHz, both modes
     - hg=1
     - <= -8
     - dB
     - -15.33
     - -15.33
     - -10.7
     - -13.4 (30 samples)
     - extracted
     - met
   * - Low-power S21 at 60 GHz
     - hg=0
     - >= 6
     - dB
     - 7.871
     - 12.26
     - 15.45
     - not run
     - extracted
     - met
   * - Stability factor mu from 1 to 120 GHz, both modes
     - hg=0
     - >= 1
     -
     - 1.095
     - 1.105
     - 1.117
     - 1.103 (30 samples)
     - extracted
     - met
   * - Stability factor mu from 1 to 120 GHz, both modes
     - hg=1
     - >= 1
     -
     - 1.095
     - 1.105
     - 1.117
     - 1.103 (30 samples)
     - extracted
     - met
   * - Bias start-up: PTAT voltage over VT ln 8 after a supply ramp
     - hg=0
     - >= 0.9, <= 1.1
     -
     - 1.006
     - 1.019
     - 1.032
     - 1.076 (30 samples)
     - extracted
     - met
   * - Bias start-up: PTAT voltage over VT ln 8 after a supply ramp
     - hg=1
     - >= 0.9, <= 1.1
     -
     - 1.006
     - 1.019
     - 1.032
     - 1.076 (30 samples)
     - extracted
     - met
   * - Bias start-up at 1.14 V and -20 C
     - hg=0 temp=-20 vdd=1.14
     - >= 0.9, <= 1.1
     -
     - 1.006
     - 1.007
     - 1.008
     - not run
     - extracted
     - met
   * - Bias start-up at 1.14 V and -20 C
     - hg=1 temp=-20 vdd=1.14
     - >= 0.9, <= 1.1
     -
     - 1.006
     - 1.007
     - 1.008
     - not run
     - extracted
     - met
   * - High-gain supply current
     - hg=1
     - <= 10
     - mA
     - 7.51
     - 7.51
     - 7.51
     - 8.417 (30 samples)
     - extracted
     - met
   * - Low-power supply current
     - hg=0
     - <= 3.5
     - mA
     - 2.71
     - 2.71
     - 2.71
     - 3.09 (30 samples)
     - extracted
     - met
   * - Whole circuit amplifies a 60 GHz tone after power-up, typical corner
     - hg=1
     - >= 12
     - dB
     - 23.64
     - 23.64
     - 23.64
     - not run
     - extracted
     - met
   * - Whole circuit amplifies a 60 GHz tone after power-up
     - hg=1
     - >= 12
     - dB
     - 17.88
     - 23.64
     - 28.61
     - not run
     - extracted
     - met
   * - Model against transistors, S21 at 60 GHz in high gain
     - hg=1
     - <= 1
     - dB
     - 0.243
     - 0.2704
     - 0.3037
     - not run
     - extracted
     - met
   * - S11 from 57 to 64 GHz, both modes (stretch)
     - hg=0
     - <= -10
     - dB
     - -19.89
     - -18.87
     - -10.51
     - -15.45 (30 samples)
     - extracted
     - met (stretch)
   * - S11 from 57 to 64 GHz, both modes (stretch)
     - hg=1
     - <= -10
     - dB
     - -15.33
     - -15.33
     - -10.7
     - -13.4 (30 samples)
     - extracted
     - met (stretch)
   * - High-gain input P1dB, from the model (stretch)
     - hg=1
     - >= -20
     - dBm
     - -27.25
     - -19.54
     - -12.85
     - not run
     - extracted
     - missed (stretch)
   * - PTAT settles into 0.9 to 1.1 of VT ln 8 after VDD reaches 95 % of its value
     - hg=0
     - <= 2
     - us
     - 0.05976
     - 0.1205
     - 0.1861
     - not run
     - extracted
     - met
   * - PTAT settles into 0.9 to 1.1 of VT ln 8 after VDD reaches 95 % of its value
     - hg=1
     - <= 2
     - us
     - 0.03036
     - 0.1043
     - 0.1708
     - not run
     - extracted
     - met
   * - Q1 and Q3 currents back within 5 % after each HG edge
     -
     - <= 1
     - us
     - 0.1368
     - 0.1477
     - 0.1525
     - not run
     - extracted
     - met
   * - Lowest PTAT ratio while HG toggles 0, 1, 0
     -
     - >= 0.9
     -
     - 0.971
     - 0.9845
     - 0.9993
     - not run
     - extracted
     - met
   * - Highest PTAT ratio while HG toggles 0, 1, 0
     -
     - <= 1.1
     -
     - 1.038
     - 1.054
     - 1.067
     - not run
     - extracted
     - met
   * - Supply current with HG left open (low power selected)
     -
     - <= 3.5
     - mA
     - 2.021
     - 2.71
     - 3.677
     - not run
     - extracted
     - pending

The rows after the input P1dB are the project's own, on top of the specification. The drawn core alone (``signoff/lugvband_core.toml``) gives an NF of 5.46 dB at ss_hot in the same run, with DRC clean and LVS matched. The supply current with HG open misses 3.5 mA at ff_hot and is listed below.

Curves
------

Every curve comes from ``make datasheet`` at commit f1fa687, on the extracted core, with the lumped coils around it. ``make datasheet`` runs the benches at every corner (the start-up and mode benches at tt) and draws the plots again.

.. figure:: plots/sparams_hg.png

   S21, S11 and S22 in high gain at the five corners.

.. figure:: plots/sparams_lp.png

   S21, S11 and S22 in low power at the five corners.

.. figure:: plots/nf_hg.png

   Noise figure in high gain, from ``.noise``, referred to a 290 K source.

.. figure:: plots/mu.png

   Stability factor mu from 1 to 120 GHz, both modes. The lowest value sits at 1 GHz, where the RFOUT pull-down sets it.

.. figure:: plots/startup.png

   Start-up at tt with a 10 ns and a 100 us supply ramp.

.. figure:: plots/mode.png

   HG toggled low, high and low again at tt.

At the falling HG edge the current of Q1 (read in Lc1) rises to about 11 mA for about 2 ns before it settles. Its cause was not traced. No row judges it, and the currents are back within 5 % in 0.15 us.

The model
---------

The model (``model/lvb_model.py``) describes each stage as a small-signal circuit of named parameters and cascades the three stages with scikit-rf. It gives S21, S11 and S22, the noise figure and the gain compression, and it is compared with the transistors on S21 at 60 GHz in high gain at every corner.

Each HBT is a hybrid-pi with its transconductance gm, current gain beta, Cpi, Cmu, base resistance rb, emitter resistance re, transit delay tau, output conductance go and collector-substrate capacitance Ccs. The input stage adds the transformer in series with the device. With the base current I1, the collector current I2, the coil impedances Zb and Ze and the mutual inductance M = k·sqrt(Lb·Le), its impedance matrix is

.. math::

   Z = Z_{device} + \begin{pmatrix} Z_b + Z_e + 2j\omega M & Z_e + j\omega M \\ Z_e + j\omega M & Z_e \end{pmatrix}

Each collector tank is its coil (Q of 15 at 60 GHz), its MIM and its loss resistor in parallel, in series with the supply filter MIM to ground. The coupling MIMs, the base bias resistors, the input MIM, the 25 fF pad, the output MIM and the RFOUT pull-down complete the chain, and the extracted wiring capacitance of each named net (B1, E1, C1 and so on) is placed where it sits. The noise of each section is its correlation matrix: shot noise of the base and collector currents at the device's internal nodes, and thermal noise of rb, re and every resistive element at the corner temperature. The noise figure of the cascade equals the Friis sum of the sections, each taken at the impedance that drives it, and the model bench prints that budget. For compression, each stage clips where its collector swing reaches the knee of the device's output curve (the collector voltage that keeps 90 % of the bias current). The clip is one-sided, each stage is driven by the already compressed swing of the stage before, and the input P1dB is found by bisection.

The ``model`` bench (``model/bench.py``) makes every parameter at each corner from the same netlist that ``signoff`` simulates, which is the extracted core:

1. The whole LNA's operating point gives each stage's collector current (from its coil current) and collector-emitter voltage, and its S-parameters from 40 to 80 GHz give the transistors' S21.
2. The kit's MIM and rppd devices are simulated at their drawn sizes at 60 GHz.
3. Each stage's device (8 unit HBTs for Q1, 3 for Q2 and Q3) is biased alone at that current and voltage. gm and beta come from its operating point. rb, re, Cpi, Cmu, tau, go and Ccs are fitted to its Y-parameters from 20 to 100 GHz, within 6.8 % at every corner. A DC sweep of its collector gives the knee.
4. The bench writes ``parameters.json``, the model's S-parameters and its compression curve into its run folder, and prints ``s21_error_db`` (the absolute difference between the model's and the transistors' S21 at 60 GHz) and ``ip1db_dbm``.

The drawn sizes of the MIMs and resistors, the coil values and the number of unit HBTs are the model's own table (``DESIGN``). A netlist that departs from them moves the transistors but not the model, so the agreement row catches it. The planted fault that draws the second tank resistor at the first one's length (400 ohm for 900 ohm) makes the model read 1.55 to 2.39 dB high.

.. list-table:: Model bench in the CI run of commit b9db4ba, transistors on the extracted core
   :header-rows: 1

   * - Corner
     - Transistor S21 (dB)
     - Model S21 (dB)
     - Error (dB)
     - Transistor NF (dB)
     - Model NF (dB)
     - Model input P1dB (dBm)
   * - tt
     - 23.66
     - 23.93
     - 0.27
     - 3.78
     - 3.34
     - -19.54
   * - ss_cold
     - 19.76
     - 20.01
     - 0.25
     - 4.18
     - 3.58
     - -14.17
   * - ss_hot
     - 17.92
     - 18.16
     - 0.24
     - 5.46
     - 5.02
     - -12.85
   * - ff_cold
     - 28.64
     - 28.94
     - 0.30
     - 2.64
     - 2.26
     - -27.25
   * - ff_hot
     - 27.13
     - 27.40
     - 0.26
     - 3.58
     - 3.23
     - -25.69

The transistor NF is the ``noise`` bench's figure in the same run.

The model reads 0.24 to 0.30 dB above the transistors. Its noise figure reads 0.35 to 0.60 dB below the ``noise`` bench. It leaves out the noise of the bias generator and of the supply filter resistors, and whether they make up the difference was not checked.

The transistor-level power sweep (``make p1db``, tt, high gain, extracted) gives an input P1dB of -24.49 dBm against the gain at -40 dBm, and -24.92 dBm against S21. The output compresses near -1.9 dBm. The model gives -19.54 dBm at tt, about 5 dB higher, because the transistors compress gradually from -40 dBm (0.47 dB at -30 dBm) while the knee is a hard limit. The stretch row of -20 dBm is judged on the model and is missed at the fast corners (-27.25 dBm at ff_cold). The transistors miss it at tt as well. The last stage limits it, so only more current in Q3 would raise it, and high gain draws 7.51 mA of its 10 mA at tt.

.. figure:: plots/model_s21.png

   S21 of the model and of the transistors at the five corners.

.. figure:: plots/compression.png

   Gain compression of the model at tt, with the transistors' sweep and their input P1dB.

Layout
------

.. figure:: lvb_core_layout.png

   The drawn core, ``make layout-picture``.

The core is 44,759 um². Most of its area is the three supply-filter MIMs, the two bias bypass MIMs and the row of bias PMOS legs. It passes DRC and LVS in ``signoff run signoff/lugvband_core.toml``.

Open items
----------

These items are open, and ``signoff/pending`` lists each one with its figure:

- With HG left open, the supply current is 3.68 mA at ff_hot against the project's own limit of 3.5 mA. The constant-gm bias scales every current with absolute temperature and with the resistor corner.
- The input P1dB misses the -20 dBm stretch row (above).

These were seen but not mended:

- The 2 ns current spike in Q1 at the falling HG edge (above).
- The collector via stacks of Q1 are 0.4 um wide, with two vias a level, and the kit's via current limit was not checked.
- The model's noise figure reads 0.35 to 0.60 dB low (above).
