LugVband datasheet
==================

LugVband is a low-noise amplifier IP for the 57 to 64 GHz receive front end of a 60 GHz radio, built in IHP SG13G2. It has three npn13G2 common-emitter stages. The input stage uses base-emitter transformer feedback, so the input reaches 50 ohm with only about 13 pH in the emitter (an 8.5 pH coil and its 4.12 pH strap). A self-biased PTAT generator holds the gm of every stage over temperature, and a static pin (HG) selects high-gain or low-power operation. The IP has no digital logic. HG drives a transistor inverter, so there is no RTL, logic testbench or digital flow.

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
                     GIN            G2               G3     ┌───────┴─────────┐
      VB1 ─2k─> B1      VB2 ─2k─> B2, VB3 ─2k─> B3    HG ──>│ lvb_bias_dist   │
                                                            └─────────────────┘

Each collector coil has a fixed MIM (Ct1 to Ct3) and a resistor (Rs1 to Rs3) across it, so the tanks move little between the modes and the amplifier stays stable at the fast corners. A bypass MIM from each tank's cold end to the return of its own stage's emitters closes each stage's RF loop beside the stage. Cb1 (1.03 pF) runs from VC1 to GIN, where Le's cold end lands, and Cb2 (0.54 pF) and Cb3 (0.57 pF) run from VC2 and VC3 to their top plates GT2 and GT3, which reach the meshes of stages 2 and 3. No stage's RF current therefore returns through another stage's ground, and the amplifier is stable with VSS as the reference and with VSS reaching the reference through a supply pad, with VDD fed through its own pad or decoupled to VSS. RFOUT has a 1 kohm pull-down to stage 3's ground (G3).

The coils and the transformer are lumped models outside the drawn core. The drawn core (``lvb_core``) holds the three stages, the tank and bypass MIMs, the bias generator, the bias distribution and the supply filters. Each stage closes its RF loop on a ground net of its own, and a ground network joins these nets to each other and to VSS. The straps from the core's devices to its coil pins and pads and the ground network are part of the IP, and every bench simulates them with it (``spice/lvb_straps.spice`` and ``spice/lvb_ground.spice``).

Ports
-----

You normally place ``lvb_lna`` (``spice/lvb_lna.spice``), which holds the core, the straps, the coils and the ground network. Its ports are these:

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - RFIN
     - input
     - RF input pad at the core's top edge beside E1, 50 ohm, DC blocked on chip
   * - GIN
     - ground
     - the input pad's ground, where Le's cold end and stage 1's bypass land
   * - RFOUT
     - output
     - RF output pad at the core's right edge, 50 ohm, DC blocked on chip
   * - GOUT
     - ground
     - the output pad's ground, at the right edge above RFOUT
   * - HG
     - input
     - VDD for high gain, 0 V or open for low power
   * - VDD
     - supply
     - 1.14 to 1.26 V
   * - VSS
     - ground
     - the supply's ground, the substrate and the bias

``lvb_lna`` takes the parameter ``gscale``, which multiplies every ground link and is 1 for the links as drawn. Its RFIN and RFOUT are the pad ends of the RFIN and RFOUT straps.

The drawn core brings out its coil nets, tank pins and ground nets as well, because the coils and the ground network lie outside it:

.. list-table:: Pins of ``lvb_core``
   :header-rows: 1

   * - Pin
     - Joins
   * - RFIN
     - the input DC block Cin
   * - RFOUT
     - the output DC block Cout and the 1 kohm pull-down
   * - INAC, B1
     - the ends of Lb, the transformer's primary
   * - E1
     - Q1's emitter and the dotted end of Le
   * - C1, C2, C3
     - the collectors and the hot ends of Lc1 to Lc3
   * - VC1, VC2, VC3
     - each stage's tank pin (Ct, Rs and the bypass MIM), which meets the coil's cold end
   * - VF1, VF2, VF3
     - each stage's supply filter (Rf and Cd), which meets the coil's cold end outside the core
   * - GIN
     - Cb1's top plate, the landing of the input pad's ground and of Le's cold end
   * - G1
     - stage 1's ground mesh and the frame of Cd1
   * - G2, G3
     - the emitters of Q2 and Q3, their meshes and the frames of Cd2 and Cd3
   * - GT2, GT3
     - the top plates of Cb2 and Cb3
   * - GOUT
     - the landing of the output pad's ground
   * - VDD, VSS, HG
     - as in ``lvb_lna``

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Value
   * - Supply
     - 1.14 to 1.26 V
   * - VDD feed
     - its own supply pad (the benches feed VDD through 0.5 nH and 0.2 ohm from the reference), or decoupled to VSS on chip
   * - Temperature
     - -20 to 85 C
   * - Source and load
     - 50 ohm, with 25 fF of pad and ESD capacitance at RFIN
   * - Coils
     - Q of 15 at 60 GHz, transformer coupling k of 0.7
   * - Trim
     - none

The tables and curves of this datasheet were taken with the coil values below. Each coil is in series with the strap that joins it to the core, and the strap is not part of the value.

.. list-table::
   :header-rows: 1

   * - Coil
     - Between
     - Value
   * - Lb, transformer primary
     - INAC and B1
     - 118 pH
   * - Le, transformer secondary
     - E1 and GIN
     - 8.5 pH
   * - Lc1
     - C1 and the cold end at VC1 and VF1
     - 64 pH
   * - Lc2
     - C2 and the cold end at VC2 and VF2
     - 100 pH
   * - Lc3
     - C3 and the cold end at VC3 and VF3
     - 98 pH

The transformer's dots are at INAC and E1, so Lb, Le and twice the mutual inductance add in the input loop. If you reverse one winding, the input match is lost. The planted fault that does so gives an S11 of -1.87 dB at ff_cold in high gain (signoff run of commit 5ef0118, extracted).

Using the IP
------------

You place ``lvb_lna`` with its ports RFIN, GIN, RFOUT, GOUT, HG, VDD and VSS, or you place ``lvb_core`` with ``lvb_coils`` (the straps and coils) and ``lvb_ground`` (the ground network), or with coils of your own on its coil nets. Coils of your own must take the straps of ``spice/lvb_straps.spice`` into their values, because the coil values above were centred with them.

The bias starts by itself when VDD rises, so there is no enable pin. Tie HG to VDD for high gain. Tie it to VSS, or leave it open, for low power. You can change HG while the amplifier runs. After an edge the currents of Q1 and Q3 settle within 5 % in 0.22 us at worst, and a 100 ps edge moves Q1's current to between 0.914 and 1.097 of its settled value (mode bench at ss_cold, tt and ff_hot, signoff run of commit 5ef0118, extracted).

Each tank has two pins at its cold end, its tank pin (VC1 to VC3) and its supply filter strap (VF1 to VF3), and a coil of your own must join both at its cold end, as ``lvb_coils`` does. The filter is an rsil resistor from VDD and a 36 um MIM of about 1.95 pF to the stage's ground, and it carries the stage's collector current. At 60 GHz the tank returns to its stage's emitters through its bypass MIM.

Landing the grounds
~~~~~~~~~~~~~~~~~~~

The core has three kinds of ground, and you must land them as follows:

- GIN is the input pad's ground. It is the TopMetal1 plate at the core's top edge beside RFIN, where Le's cold end and stage 1's bypass land. Join the RF input line's ground to it directly, with less than the 11.3 pH that the runs cover, and join nothing else to it.
- GOUT is the output pad's ground, at the right edge above RFOUT. Join the RF output line's ground to it directly.
- VSS is the supply's ground, the substrate and the bias. It may be a plane under the core, or it may reach the board through a supply pad. Both are simulated, the pad as 500 pH.
- The ports' grounds and VSS meet off the core, at the board's or the probe's ground. Within the core they meet only through the ground network (see Layout).
- Bring VDD in through its own supply pad, as the benches do, or decouple it to VSS on chip. VDD held at GIN and GOUT with nothing between them, while VSS reaches them through a pad, fails: mu falls below 1 at ff_cold in high gain.

Groundings of the benches
~~~~~~~~~~~~~~~~~~~~~~~~~

Every bench takes one of two groundings through its parameter ``ground`` (``spice/lvb_reference.spice``). With ``ground=0``, VSS is the reference, as a plane under the core is, and GIN and GOUT reach it through the ground network. With ``ground=1``, GIN and GOUT are the reference, as the grounds of a probe or of the package's RF lines are, and VSS reaches it through 500 pH, as through a supply pad or a plane joined at one side. In both groundings every bench feeds VDD from the reference through 0.5 nH and 0.2 ohm. Every bench also takes ``gscale``, which multiplies every ground link. The rows are taken with ``ground=0`` and ``gscale=1`` unless they name another setting.

The rows other than mu are taken with VSS at the reference. A check run outside CI took the sp bench in the second grounding at the three corners that the rows ``mu_vss_floating`` and ``mu_vss_floating_doubled`` leave out: ``signoff sim signoff/lugvband.toml sp --corner C --samples 0 --at hg=0,1 --at ground=1 --at gscale=1,2`` at ss_cold, ss_hot and ff_hot on commit e433ee4 (extracted), beside the runs at tt and ff_cold of that commit's CI sign-off. With VSS through 500 pH, mu is 1.095 or more at all five corners in both modes, with the links as drawn and doubled. With the links as drawn, the worst high-gain S21 is 17.49 dB and the worst low-power S21 7.42 dB (both at ss_hot), against 17.97 and 7.90 dB with VSS at the reference, S11 is -9.97 dB at worst (ff_cold, low power), and S22 is -4.16 dB at worst (57 GHz, ff_hot, low power), against -2.51 dB. The noise bench at ss_hot in high gain (the same command with ``noise``, ``--at hg=1`` and ``--at ground=0,1``) gave 6.04 dB in both groundings. So the binding S-parameter and noise rows hold in the second grounding too, by this run, while the output match misses in both. The tone, start-up, mode, P1dB and model benches were not run in the second grounding.

Ground margin
~~~~~~~~~~~~~

``make ground-margin`` runs the sp bench at ff_cold, the corner of most gain, in both modes and both groundings, with every ground link scaled by 1 to 5. The table gives the lowest mu from 1 to 120 GHz (commit 5ef0118, extracted).

.. list-table:: Lowest mu at ff_cold against the scale of every ground link
   :header-rows: 1

   * - Mode
     - Reference
     - x1
     - x1.5
     - x2
     - x3
     - x4
     - x5
   * - low power
     - VSS
     - 1.117
     - 1.117
     - 1.117
     - 1.061
     - -1.135
     - -1.137
   * - low power
     - GIN and GOUT
     - 1.117
     - 1.117
     - 1.115
     - 0.952
     - -1.121
     - -1.118
   * - high gain
     - VSS
     - 1.094
     - 1.032
     - 1.032
     - 1.058
     - 1.051
     - -1.133
   * - high gain
     - GIN and GOUT
     - 1.117
     - 1.117
     - 1.111
     - 1.087
     - 1.024
     - -1.125

The stability factor mu holds with every link at twice its drawn value in both groundings, and first falls below 1 at three times the drawn links, in low power with the ports' grounds at the reference. This is the amplifier's ground margin. The links may be off by a factor of two, or your metal outside the core may add as much in series with them, before the amplifier oscillates at ff_cold. The rows ``mu_ground_doubled`` (1.032 at worst) and ``mu_vss_floating_doubled`` (1.105 at worst) hold the doubled case in the signoff run.

Inductance between a port's ground and the reference was not swept on its own. The runs only bracket it. With ``ground=1``, GIN and GOUT reach the reference through nothing. With ``ground=0``, GIN reaches it through 5.6 pH (11.3 pH with the links doubled), and GOUT through the whole network from VSS. Keep the inductance from GIN's pad to your RF input line's ground below 11.3 pH.

Performance
-----------

Every figure in the table below comes from the signoff run of commit 5ef0118 (``signoff run signoff/lugvband.toml`` on 2026-12-24), which ended with SIGNOFF OPEN, so only rows on the pending list failed. Every row is simulated on the extracted core with the bypasses, its split grounds, the drawn straps, the ground network and the lumped coils around it, with VSS as the reference unless the row names ``ground=1``, and with VDD fed from the reference through 0.5 nH and 0.2 ohm. ``signoff run signoff/lugvband_core.toml`` of the same commit, which judges the drawn core alone (DRC, LVS, extraction, the core's rows and the planted PTAT fault), ended with SIGNOFF PASS. The corners are these:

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

Min, Typ and Max are taken over the corners that a row runs. The mismatch column is the worst of 30 fixed seeds at tt, and for the low-power S21 it is taken at ss_hot and for S11 at tt and ff_cold (60 samples). ``scripts/datasheet_table.py`` printed the table from the folder of that run.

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
     - 17.97
     - 24.32
     - 29.88
     - 23.48 (30 samples)
     - extracted
     - met
   * - High-gain noise figure at 60 GHz, from .noise
     - hg=1
     - <= 6.5
     - dB
     - 2.957
     - 4.217
     - 6.04
     - 4.409 (30 samples)
     - extracted
     - met
   * - S11 from 57 to 64 GHz, both modes
     - hg=0
     - <= -8
     - dB
     - -14.43
     - -14.36
     - -9.896
     - -8.265 (60 samples)
     - extracted
     - met
   * - S11 from 57 to 64 GHz, both modes
     - hg=1
     - <= -8
     - dB
     - -17.45
     - -16.61
     - -10.82
     - -8.231 (60 samples)
     - extracted
     - met
   * - Low-power S21 at 60 GHz
     - hg=0
     - >= 6
     - dB
     - 7.904
     - 12.69
     - 15.39
     - 6.342 (30 samples)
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
     - 1.094
     - 1.105
     - 1.107
     - 1.101 (30 samples)
     - extracted
     - met
   * - Bias start-up: PTAT voltage over VT ln 8 after a supply ramp
     - hg=0
     - >= 0.9, <= 1.1
     -
     - 1.006
     - 1.018
     - 1.032
     - 1.048 (30 samples)
     - extracted
     - met
   * - Bias start-up: PTAT voltage over VT ln 8 after a supply ramp
     - hg=1
     - >= 0.9, <= 1.1
     -
     - 1.005
     - 1.018
     - 1.032
     - 1.048 (30 samples)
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
     - 1.005
     - 1.007
     - 1.008
     - not run
     - extracted
     - met
   * - High-gain supply current
     - hg=1
     - <= 10
     - mA
     - 7.999
     - 7.999
     - 7.999
     - 9.329 (30 samples)
     - extracted
     - met
   * - Low-power supply current
     - hg=0
     - <= 3.5
     - mA
     - 2.876
     - 2.876
     - 2.876
     - 3.409 (30 samples)
     - extracted
     - met
   * - Whole circuit amplifies a 60 GHz tone after power-up, typical corner
     - hg=1
     - >= 12
     - dB
     - 24.29
     - 24.29
     - 24.29
     - not run
     - extracted
     - met
   * - Whole circuit amplifies a 60 GHz tone after power-up
     - hg=1
     - >= 12
     - dB
     - 17.92
     - 24.29
     - 29.85
     - not run
     - extracted
     - met
   * - Model against transistors, S21 at 60 GHz in high gain
     - hg=1
     - <= 1
     - dB
     - 0.2307
     - 0.5542
     - 0.876
     - not run
     - extracted
     - met
   * - S11 from 57 to 64 GHz, both modes (stretch)
     - hg=0
     - <= -10
     - dB
     - -14.43
     - -14.36
     - -9.896
     - -8.265 (60 samples)
     - extracted
     - missed (stretch)
   * - S11 from 57 to 64 GHz, both modes (stretch)
     - hg=1
     - <= -10
     - dB
     - -17.45
     - -16.61
     - -10.82
     - -8.231 (60 samples)
     - extracted
     - missed (stretch)
   * - High-gain input P1dB, from the model (stretch)
     - hg=1
     - >= -20
     - dBm
     - -30.7
     - -25.66
     - -21.82
     - not run
     - extracted
     - missed (stretch)
   * - PTAT settles into 0.9 to 1.1 of VT ln 8 after VDD reaches 95 % of its value
     - hg=0
     - <= 2
     - us
     - 0.1913
     - 0.2561
     - 0.3262
     - not run
     - extracted
     - met
   * - PTAT settles into 0.9 to 1.1 of VT ln 8 after VDD reaches 95 % of its value
     - hg=1
     - <= 2
     - us
     - 0.1709
     - 0.2351
     - 0.3046
     - not run
     - extracted
     - met
   * - Q1 and Q3 currents back within 5 % after each HG edge
     -
     - <= 1
     - us
     - 0.2044
     - 0.2199
     - 0.2199
     - not run
     - extracted
     - met
   * - Lowest PTAT ratio while HG toggles 0, 1, 0
     -
     - >= 0.9
     -
     - 0.9698
     - 0.9818
     - 0.9977
     - not run
     - extracted
     - met
   * - Highest PTAT ratio while HG toggles 0, 1, 0
     -
     - <= 1.1
     -
     - 1.041
     - 1.056
     - 1.069
     - not run
     - extracted
     - met
   * - Q1's lowest current over 100 ps HG edges, over its settled low-power current
     -
     - >= 0.8
     -
     - 0.9142
     - 0.9186
     - 0.9417
     - not run
     - extracted
     - met
   * - Q1's highest current over 100 ps HG edges, over its settled high-gain current
     -
     - <= 1.2
     -
     - 1.088
     - 1.097
     - 1.097
     - not run
     - extracted
     - met
   * - Supply current with HG left open (low power selected)
     -
     - <= 3.5
     - mA
     - 2.146
     - 2.876
     - 3.899
     - not run
     - extracted
     - pending
   * - High-gain input P1dB on the transistors, from tone levels (stretch)
     - hg=1
     - >= -20
     - dBm
     - -30.03
     - -25.98
     - -21.16
     - not run
     - extracted
     - missed (stretch)
   * - Model against transistors, input P1dB in high gain
     - compression=1 hg=1
     - <= 1
     - dB
     - 0.3246
     - 0.3246
     - 1.459
     - not run
     - extracted
     - pending
   * - Stability factor mu from 1 to 120 GHz with every ground link doubled, both modes
     - gscale=2 hg=0
     - >= 1
     -
     - 1.105
     - 1.105
     - 1.117
     - not run
     - extracted
     - met
   * - Stability factor mu from 1 to 120 GHz with every ground link doubled, both modes
     - gscale=2 hg=1
     - >= 1
     -
     - 1.032
     - 1.105
     - 1.105
     - not run
     - extracted
     - met
   * - S11 from 57 to 64 GHz with every ground link doubled, both modes
     - gscale=2 hg=0
     - <= -8
     - dB
     - -13.34
     - -13.34
     - -12.15
     - not run
     - extracted
     - met
   * - S11 from 57 to 64 GHz with every ground link doubled, both modes
     - gscale=2 hg=1
     - <= -8
     - dB
     - -17.25
     - -17.25
     - -16.79
     - not run
     - extracted
     - met
   * - Stability factor mu from 1 to 120 GHz with VSS on a supply pad, both modes
     - ground=1 hg=0
     - >= 1
     -
     - 1.105
     - 1.105
     - 1.117
     - not run
     - extracted
     - met
   * - Stability factor mu from 1 to 120 GHz with VSS on a supply pad, both modes
     - ground=1 hg=1
     - >= 1
     -
     - 1.105
     - 1.105
     - 1.117
     - not run
     - extracted
     - met
   * - Stability factor mu from 1 to 120 GHz with VSS on a supply pad and every ground link doubled, both modes
     - ground=1 gscale=2 hg=0
     - >= 1
     -
     - 1.105
     - 1.105
     - 1.115
     - not run
     - extracted
     - met
   * - Stability factor mu from 1 to 120 GHz with VSS on a supply pad and every ground link doubled, both modes
     - ground=1 gscale=2 hg=1
     - >= 1
     -
     - 1.105
     - 1.105
     - 1.111
     - not run
     - extracted
     - met
   * - S22 from 57 to 64 GHz, both modes
     - hg=0
     - <= -8
     - dB
     - -6.612
     - -3.796
     - -2.51
     - not run
     - extracted
     - pending
   * - S22 from 57 to 64 GHz, both modes
     - hg=1
     - <= -8
     - dB
     - -9.576
     - -5.749
     - -2.816
     - not run
     - extracted
     - pending
   * - S22 from 57 to 64 GHz, both modes, stretch (stretch)
     - hg=0
     - <= -10
     - dB
     - -6.612
     - -3.796
     - -2.51
     - not run
     - extracted
     - missed (stretch)
   * - S22 from 57 to 64 GHz, both modes, stretch (stretch)
     - hg=1
     - <= -10
     - dB
     - -9.576
     - -5.749
     - -2.816
     - not run
     - extracted
     - missed (stretch)

Every row of the specification is met except its two stretch rows, S11 (-9.90 dB at ff_cold in low power against -10 dB) and the input P1dB from the model (-30.70 dBm at ff_cold against -20 dBm). The rows from the PTAT settling time down are the project's own, and so are the mismatch figures of the supply currents, of mu, of the low-power S21 at ss_hot and of S11 at ff_cold. Of these, three miss their limits: the supply current with HG open (3.90 mA at ff_hot against 3.5 mA), the model's input P1dB against the transistors' (1.46 dB at ss_hot against 1 dB) and S22 in the band (-2.51 dB at 57 GHz at ff_cold in low power against -8 dB). The project's stretch rows on the transistors' input P1dB (-30.03 dBm at ff_hot against -20 dBm) and on S22 (-2.51 dB against -10 dB) are missed too. ``signoff/pending`` lists these seven rows with their figures, and Open items gives the reasons.

The sp bench's samples at ff_cold in the same run, taken for the S11 row over mismatch, give mu down to 1.004 at 51 GHz in high gain (seed 2), just below the band, where mu is 1.22. The same seed draws 9.33 mA in high gain and 3.41 mA in low power at tt, 17 % and 19 % more than nominal, because the PMOS mirrors and legs run in weak inversion. It sets both supply currents over mismatch and S11 at ff_cold over mismatch (-8.23 dB in high gain). The present configuration holds this mu with the row ``mu_mismatch_fast``, which was added after that run. The high-gain S21 runs from 17.97 dB at ss_hot to 29.88 dB at ff_cold. Most of this spread comes from the HBT corner and temperature, and it was not narrowed (design failures, "Gain spread over the corners").

Curves
------

Every curve comes from ``make datasheet``, extracted, which runs the benches at every corner (the start-up and mode benches at tt) on the extracted core with the bypasses, the drawn straps, the ground network and the lumped coils, and draws the plots again. It ran on commit 5ef0118, and the plots were drawn after commit 3dc5201 had recorded the documents, so their notes name commit 3dc5201. The two commits have the same circuits, drawn geometry, benches and model, and every figure that ``make datasheet`` printed equals that of the signoff run of commit 5ef0118.

.. figure:: plots/sparams_hg.png

   S21, S11 and S22 in high gain at the five corners (``make datasheet`` at commit 5ef0118, extracted). S21 peaks between 57.5 and 60.5 GHz. S22 lies above -8 dB at 57 GHz at tt, ff_cold and ff_hot, and reaches -2.82 dB there at ff_cold. Below the band a second S21 peak near 42 to 46 GHz reaches 17.3 dB at ff_hot.

.. figure:: plots/sparams_lp.png

   S21, S11 and S22 in low power at the five corners (``make datasheet`` at commit 5ef0118, extracted). S21 peaks between 59.5 and 63 GHz. S22 lies above -8 dB at 57 GHz at every corner, and reaches -2.51 dB there at ff_cold.

.. figure:: plots/nf_hg.png

   Noise figure in high gain at the five corners, from ``.noise`` and referred to a 290 K source (``make datasheet`` at commit 5ef0118, extracted). It is 2.96 dB (ff_cold) to 6.04 dB (ss_hot) at 60 GHz.

.. figure:: plots/mu.png

   Stability factor mu from 1 to 120 GHz in both modes at the five corners (``make datasheet`` at commit 5ef0118, extracted). The lowest value, 1.094, sits at 50.5 GHz at ff_cold in high gain, below the band. At ff_hot in high gain the lowest value is 1.107 at 38 GHz. At every other corner and mode it sits at 1 GHz (1.095 to 1.117), where the RFOUT pull-down sets it.

.. figure:: plots/startup.png

   Start-up at tt in high gain with a 10 ns and a 100 us supply ramp (``make datasheet`` at commit 5ef0118, extracted). The PTAT ratio is the voltage across Rp over VT ln 8, and its window of 0.9 to 1.1 is dashed.

.. figure:: plots/mode.png

   HG toggled low, high and low again at tt, with Q1's and Q3's collector currents read in Lc1 and Lc3 (``make datasheet`` at commit 5ef0118, extracted).

The mode bench drives HG with 100 ps edges. At tt Q1's current stays between 0.919 and 1.097 of its settled values over both edges, and over the mode bench's three corners in the signoff run of commit 5ef0118 between 0.914 and 1.097. A previous layout, whose HG line ran beside Q1's reference base, pushed it to 3.4 times its high-gain value (design failures, "Mode edges coupled into Q1's reference").

The model
---------

The model (``model/lvb_model.py``) describes each stage as a small-signal circuit of named parameters and cascades the three stages with scikit-rf. It gives S21, S11 and S22, the noise figure and the gain compression, and it is compared with the transistors on S21 at 60 GHz in high gain at every corner.

Each HBT is a hybrid-pi with its transconductance gm, current gain beta, Cpi, Cmu, base resistance rb, emitter resistance re, transit delay tau, output conductance go and collector-substrate capacitance Ccs. The input stage adds the transformer in series with the device. With the base current I1, the collector current I2, the coil impedances Zb and Ze and the mutual inductance M = k·sqrt(Lb·Le), its impedance matrix is

.. math::

   Z = Z_{device} + \begin{pmatrix} Z_b + Z_e + 2j\omega M & Z_e + j\omega M \\ Z_e + j\omega M & Z_e \end{pmatrix}

Each collector tank is its coil (Q of 15 at 60 GHz), its MIM and its loss resistor in parallel. The tank's cold end returns to its own stage's ground through its bypass MIM, directly to GIN for stage 1 and through the plate and mesh links (GT2 and GT2_MESH, GT3 and GT3_MESH) for stages 2 and 3, and it reaches the supply filter MIM through the filter strap. The coupling MIMs, the base bias resistors, the input MIM, the 25 fF pad, the output MIM and the RFOUT pull-down complete the chain. The extracted wiring capacitance of each named net (B1, E1, C1 and so on) is placed where it sits, and so is the extracted coupling between named nets, such as that between each collector and its tank pin under the bypass plates. Each stage's base current returns to the previous stage's ground through the links under the channel between them, and the output port's ground reaches stage 3 through G3OUT and G3_GOUT. The noise of each section is its correlation matrix: shot noise of the base and collector currents at the device's internal nodes, and thermal noise of rb, re and every resistive element at the corner temperature. The noise figure of the cascade equals the Friis sum of the sections, each taken at the impedance that drives it, and the model bench prints that budget.

For compression the model solves the cascade for one 60 GHz tone. Each stage's transconductance and base conductance are scaled by its describing function, and the scales are found from the input to the output until they settle, so each stage is driven by the already compressed stage before it. The describing function has two parts. The first is the current gain that the stage's lone device keeps under drive, at the base current that the cascade gives it. It is measured with the device fed through its own base resistor, so its average current rises with the drive as it does in the amplifier, and the fall includes the device's charge at the current peaks. The second part limits the collector to the isothermal knee and breakdown of the device's output curve (the collector voltages at which the current is 90 % and 110 % of its bias value, with the base held). A clipped collector keeps the fundamental of a sine clipped at those two voltages,

.. math::

   D(A) = \frac{1}{2}\left[f\left(\frac{V_{CE} - V_{knee}}{A}\right) + f\left(\frac{V_{BR} - V_{CE}}{A}\right)\right], \qquad f(r) = \frac{2}{\pi}\left(\arcsin r + r\sqrt{1 - r^2}\right) \text{ for } r < 1,

with f(r) = 1 for r of 1 or more, so no collector swings past what its device can do. The input P1dB is found by bisection.

The ``model`` bench (``model/bench.py``) makes every parameter at each corner from the same netlist that ``signoff`` simulates, which is the extracted core:

1. The whole LNA's operating point gives each stage's collector current (from its coil current) and collector-emitter voltage, and its S-parameters from 40 to 80 GHz give the transistors' S21.
2. The kit's MIM and rppd devices are simulated at their drawn sizes at 60 GHz.
3. Each stage's device (8 unit HBTs for Q1, 3 for Q2 and Q3) is biased alone at that current and voltage. gm and beta come from its operating point. rb, re, Cpi, Cmu, tau, go and Ccs are fitted to its Y-parameters from 20 to 100 GHz, within 6.9 % at every corner in the signoff run of commit 5ef0118.
4. The same device without self-heating, whose time constant is far longer than a 60 GHz period, gives the knee and breakdown from a sweep of its collector voltage. Driven by a 60 GHz current into its base at eight levels up to three times its collector current, with its collector held for RF, it gives the current gain under drive.
5. The drawn straps and the links of the ground network are read from ``spice/lvb_straps.spice`` and ``spice/lvb_ground.spice`` and placed where they sit, as in the benches.
6. The bench writes ``parameters.json``, the model's S-parameters and its compression curve into its run folder, and prints ``s21_error_db`` (the absolute difference between the model's and the transistors' S21 at 60 GHz) and ``ip1db_dbm``.
7. With the parameter ``compression`` set to 1 it also runs the tone levels of the ``p1db`` bench on the same netlist, reads them as that bench does, and prints ``p1db_error_db``, the absolute difference between the model's and the transistors' input P1dB. Only the row ``model_p1db`` sets it, at tt, ss_hot and ff_cold.

The drawn sizes of the MIMs and resistors, the coil values and the number of unit HBTs are the model's own table (``DESIGN``). A netlist that departs from them moves the transistors but not the model, so the agreement row catches it. The planted fault that draws Rs2 at Rs1's size (1.65 by 1.28 um, about 243 ohm for 1592 ohm) makes the model read 2.80 to 5.14 dB above the transistors, 5.14 dB at ff_cold (signoff run of commit 5ef0118, extracted).

.. list-table:: Model bench in the signoff run of commit 5ef0118, transistors on the extracted core, high gain
   :header-rows: 1

   * - Corner
     - Transistor S21 (dB)
     - Model S21 (dB)
     - Error (dB)
     - Transistor NF (dB)
     - Model NF (dB)
     - Model input P1dB (dBm)
   * - tt
     - 24.32
     - 23.77
     - 0.55
     - 4.22
     - 3.70
     - -25.66
   * - ss_cold
     - 19.68
     - 19.45
     - 0.23
     - 4.70
     - 3.99
     - -21.82
   * - ss_hot
     - 17.97
     - 17.59
     - 0.38
     - 6.04
     - 5.51
     - -22.62
   * - ff_cold
     - 29.88
     - 29.15
     - 0.73
     - 2.96
     - 2.54
     - -30.70
   * - ff_hot
     - 28.33
     - 27.45
     - 0.88
     - 3.97
     - 3.57
     - -30.65

The transistor NF is the ``noise`` bench's figure in the same run.

The model reads 0.23 to 0.88 dB below the transistors' S21, within the row's limit of 1 dB, and furthest at the fast corners. Its noise figure reads 0.40 to 0.71 dB below the ``noise`` bench (0.52 dB at tt, 0.71 dB at ss_cold). Such a gap was traced once, at tt in high gain on an earlier core (design review, "Review of the drawn core"), where it was 0.45 dB. Of that, 0.33 dB came from the simulator, because ngspice's VBIC routine connects the thermal noise of rbp, the base resistance of the substrate pnp, across the emitter resistance, where it reaches the signal. The other 0.12 dB was how the kit and the fitted hybrid-pi split the noise of the base resistance, the collector current and the collector resistance (single-point ``.noise`` runs of the bench and of the lone stage 1 and 2 devices at tt, outside CI). The present core and the other corners were not traced, and the model was not changed. The NF rows are judged on the bench's figure as it is.

Compression
-----------

The ``p1db`` bench (``benches/p1db.sp``) measures the transistors' compression at every corner in high gain. It first ramps the supply from zero and takes the supply current after 5 us, as the start-up bench does. It then solves the operating point at the full supply, and the measurement script refuses the run if the two currents differ by more than 1 %, because a failed operating point turns silently into a transient one. From that operating point it applies a 60 GHz tone at -45, -30, -27, -24, -21 and -18 dBm for 1.5 ns each, with a time step of 0.2 ps, and ``scripts/p1db.py`` reads the gain over 1.0 to 1.5 ns. The two halves of that window must agree within 0.05 dB. The input P1dB is interpolated between the last level under 1 dB of compression and the first one over it, against the gain at -45 dBm. In the signoff run of commit 5ef0118 the two currents agree at every corner, the halves agree within 0.006 dB at every level, and the gain at -45 dBm reads 0.04 to 0.15 dB below S21 at 60 GHz.

.. list-table:: Input P1dB in high gain, signoff run of commit 5ef0118, extracted core
   :header-rows: 1

   * - Corner
     - Small-signal gain (dB)
     - Transistors' input P1dB (dBm)
     - Transistors' output P1dB (dBm)
     - Model's input P1dB (dBm)
     - Model error (dB)
   * - tt
     - 24.23
     - -25.98
     - -2.76
     - -25.66
     - 0.32
   * - ss_cold
     - 19.57
     - -21.51
     - -2.94
     - -21.82
     - not judged
   * - ss_hot
     - 17.86
     - -21.16
     - -4.30
     - -22.62
     - 1.46
   * - ff_cold
     - 29.73
     - -29.58
     - -0.85
     - -30.70
     - 1.12
   * - ff_hot
     - 28.28
     - -30.03
     - -2.75
     - -30.65
     - not judged

The small-signal gain is the ``p1db`` bench's gain at -45 dBm. The model error is judged by the row ``model_p1db`` at tt, ss_hot and ff_cold only.

The output stage compresses first, and the output P1dB lies between -0.85 and -4.30 dBm at every corner, so the input P1dB falls as the gain rises. The corner ff_cold has 11.9 dB more gain than ss_hot and an input P1dB 8.4 dB lower. The stretch row of -20 dBm is missed at every corner, by 1.16 dB at ss_hot and by 10.03 dB at ff_hot. Three attempts toward it are recorded in design failures, "Input P1dB toward the stretch row".

The model's input P1dB lies 0.32 dB above the transistors' at tt, and 1.46 dB (ss_hot) and 1.12 dB (ff_cold) below them, against the row's limit of 1 dB, so the row ``model_p1db`` is pending. The model's gain starts to fall at a lower drive than the transistors'. At ff_cold it is 0.23 dB below its gain at -60 dBm already at -45 dBm, and 1.07 dB below at -30 dBm, where the transistors are 0.75 dB below their gain at -45 dBm. Past its P1dB it falls more gradually than the transistors', so at -18 dBm the model reads 2.5 dB (tt) and 3.1 dB (ff_cold) above them. At ss_hot the gain falls slowly with the drive, so the model's extra compression of 0.16 to 0.30 dB from -30 to -21 dBm places its P1dB 1.46 dB lower. On an earlier core the early fall was traced to the lone-device drive, whose current source leaves the base harmonics open, and a drive through 50 ohm overshot the other way. Design failures, "Compression model against the transistors' tone levels", records the three attempts.

.. figure:: plots/model_s21.png

   S21 of the model (dashed) and of the transistors (solid) in high gain at the five corners, from the model bench (``make datasheet`` at commit 5ef0118, transistors on the extracted core). The model reads 0.23 to 0.88 dB low at 60 GHz and up to 1.45 dB low in the band (ff_hot at 63 GHz). From 40 to 52 GHz it reads up to 6.2 dB low.

.. figure:: plots/compression.png

   Gain compression in high gain at tt, ss_hot and ff_cold (``make datasheet`` at commit 5ef0118, extracted). The curves are the model's and the points are the transistors' tone levels, both from the model bench with compression=1.

Layout
------

.. figure:: lvb_core_layout.png

   The drawn core with its ground joins (``build/layout/lvb_ip.gds``), from ``make layout-picture`` at commit 5ef0118.

The core is 276.5 um wide and 213.5 um high (59,033 um²). The RF block (``layout/lvb_rf.tcl``) stands at the top edge, where the coil pins are. From left to right they are INAC, B1 and E1, the pads of RFIN and GIN, then C1, VC1 and VF1, C2, VC2 and VF2, and C3, VC3 and VF3. RFOUT lands at the right edge, with GOUT above it and stage 3's ground landing below it. Q1's references stand beside Q1, QR2 beside Q2 and QR3 between Q2 and Q3. Only VSS taps the substrate. The rings around the rows are ptap and Metal1 on VSS, and the references' emitters and the bias block are on VSS too. Each stage's emitters, ground straps and filter MIM frame are its own ground net on Metal2 (G1 to G3), so that its RF loop closes beside it. The bias block below holds the 8 and 64 unit PTAT array, the PMOS mirrors and legs and the mode inverter.

The bypass of each tank lies over its row. Cb1 is two MIMs over Q1's halves (18.3 by 18.6 um each, 1.03 pF), Cb2 lies over Q2 (19.2 by 18.6 um, 0.54 pF) and Cb3 over Q3 (20.4 by 18.6 um, 0.57 pF). Each bottom plate reaches its tank's pin (VC1 to VC3) through a bar on Metal5. Under the plates the collector buses run on Metal3 and the base buses on Metal4. Cb1's top plate on TopMetal1 is GIN. The input pad's ground and Le's cold end land on GIN's pad at the top edge beside RFIN, and the plate runs down over Q1 to Cd1's frame, where it joins G1. Cb2's and Cb3's top plates (GT2 and GT3) reach down to the frames of their filter MIMs and so to their meshes. Each tank MIM and loss resistor lands on a pin of its own (VC1 to VC3) and each filter MIM and resistor on its own strap (VF1 to VF3), so every strap has one landing, and the coil's cold end joins the two pins.

The ground nets are joined in ``lvb_joins``, a cell drawn beside the core by the same script, because the core's extraction would merge them, and outside the core by planned metal. The TopVia1 cuts between GIN's plate and G1 are drawn in ``lvb_joins`` too, so GIN stays a net of its own in the core's extraction. ``build/layout/lvb_ip.gds`` holds the core and its joins. Every bench places the ground network of ``spice/lvb_ground.spice``, whose links are these:

.. list-table:: Links of the ground network
   :header-rows: 1

   * - Link
     - Between
     - Geometry
     - Inductance (pH)
   * - GIN_G1
     - GIN's pad and G1 at Cd1's frame
     - drawn TopMetal1 plate of Cb1, 18.8 by 16.0 um, joined to G1 by TopVia1 cuts in ``lvb_joins``
     - 5.63
   * - VSS_G1
     - VSS and G1
     - drawn join, Metal2, 0.3 by 8.17 um
     - 0.008
   * - G1_CHANNEL
     - G1 and the join to G2
     - drawn Metal2, Metal3 and Metal5 under channel 1, 21.1 by 3.6 um
     - 11.31
   * - G1_G2
     - that join and G2
     - drawn join, Metal2, 0.3 by 8.17 um
     - 0.008
   * - G2_CHANNEL
     - G2 and the join to G3
     - drawn Metal2 and Metal5 under channel 2, 23.8 by 3.6 um
     - 13.77
   * - G2_G3
     - that join and G3
     - drawn join between the frames of Cd2 and Cd3, Metal5, 3.9 by 2.8 um
     - 1.24
   * - GT2, GT2_MESH
     - Cb2's top plate and G2
     - drawn TopMetal1, 11.25 by 17.0 um, and Metal2 mesh, 11.6 by 22.5 um
     - 2.46 and 2.36
   * - GT3, GT3_MESH
     - Cb3's top plate and G3
     - drawn TopMetal1, 11.25 by 18.1 um, and Metal2 mesh, 11.6 by 19.75 um
     - 2.38 and 2.54
   * - G3OUT
     - G3 and its landing at the right edge
     - drawn Metal2 and Metal5 under channel 3, 24.4 by 3.6 um
     - 14.23
   * - G3_GOUT
     - stage 3's landing and GOUT
     - planned TopMetal1 bar down the right edge, 13.3 by 10 um
     - 4.08

The straps that the extraction leaves out are these (``build/layout/straps.csv`` for the drawing and ``spice/lvb_straps.spice`` for the inductance). Each is simulated as an inductor in series at its pin, and each lands at its device end.

.. list-table:: Drawn straps
   :header-rows: 1

   * - Strap
     - Layer
     - Length (um)
     - Width (um)
     - Inductance (pH)
   * - RFIN, from the input pad
     - TopMetal1
     - 60.40
     - 4.10
     - 42.408
   * - RFIN_DOWN, to Cin
     - TopMetal1
     - 5.30
     - 2.30
     - 1.695
   * - INAC
     - TopMetal2
     - 8.40
     - 3.00
     - 2.862
   * - B1
     - TopMetal2
     - 13.40
     - 3.00
     - 5.648
   * - E1
     - TopMetal2
     - 11.30
     - 4.00
     - 4.123
   * - C1, C2, C3
     - TopMetal2
     - 8.70
     - 3.00
     - 3.015
   * - VC1, VC2, VC3
     - TopMetal2
     - 8.00
     - 2.00
     - 2.908
   * - VF1, VF2, VF3
     - TopMetal2
     - 29.00
     - 4.40
     - 15.212
   * - RFOUT, to the output pad
     - Metal5
     - 5.20
     - 3.00
     - 1.846

A planned TopMetal2 bar of 5.2 by 3.0 um (1.375 pH) joins each filter strap to its coil's cold end. Stage 2's and stage 3's returns through their meshes (G2, 2.362 pH, and G3, 2.541 pH) lie in series with their filter straps, because Cd's frame and the emitters are one node in the extraction. ``gscale`` multiplies every ground link, these two returns included. Every value is the exact partial self-inductance of a rectangular bar (C. Hoer and C. Love, "Exact Inductance Equations for Rectangular Conductors With Applications to More Complicated Geometries", equation 20), which holds for the wide, short returns and joins as well as for the long straps. ``scripts/straps.py check`` holds both files to the lengths and widths that ``make layout`` records, and with ``--gds`` to every landing that it finds on a strap in the GDS.

The core passed DRC and LVS with its split grounds and bypasses in ``signoff run signoff/lugvband_core.toml`` of commit 5ef0118, which ended with SIGNOFF PASS.

DC paths
--------

Every DC path of the core is drawn for its current at ff_hot in high gain, the corner that draws most, taken as the mean plus three sigma of 30 mismatch samples. ``make layout`` holds each path to the kit's limits (SG13G2 Process Specification, "Maximum Current Densities", 11 years at 105 C) with at least 20 % margin, and fails naming any path that falls short. The limits are Metal1 1 mA/um (0.36 mA up to 0.36 um), Metal2 to Metal5 2 mA/um (0.6 mA up to 0.3 um), TopMetal1 15 mA/um, TopMetal2 16 mA/um, 0.3 mA a contact, 0.4 mA a via up to Via4, 1.4 mA a TopVia1, 10 mA a TopVia2, and 1.2 and 0.6 mA/um for rppd and rhigh. A contact bar, as the kit's resistor heads draw them, counts as the square contacts that fit its length. The Process Specification gives no current for the rsil body, so the filter resistors are held by their contacts alone. Where several straps share one return, each is drawn for half of it. ``signoff`` checks none of this, so it is the project's own check.

The table below is the one that ``make layout`` wrote at commit 3dc5201, tightest first, with 1,569 paths. That commit draws the core of commit 5ef0118 and records the currents of run 1, which the table's header gives as ``signoff sim benches/currents.toml currents --corner ff_hot --at hg=1 --samples 30`` (extracted, mean plus three sigma), on the core of commit 5ef0118. Run 1 is ``make currents``, and each path's name gives its device or net. The tightest path is C1's right bus, 20.7 % above its current.

.. include:: dc_paths.rst

Open items
----------

These items are open, and ``signoff/pending`` lists each one with its figure. The rows' figures come from the signoff run of commit 5ef0118, extracted.

- With HG left open, the supply current is 3.90 mA at ff_hot against the project's own limit of 3.5 mA. The constant-gm bias scales every current with absolute temperature (by 1.19 from 27 C to 85 C) and with the rppd corner (by 1.11), so ff_hot draws 1.36 times the tt current of 2.88 mA. Meeting 3.5 mA there needs 2.58 mA at tt, which would move the RF currents.
- The model's input P1dB lies 0.32 dB (tt), 1.46 dB (ss_hot) and 1.12 dB (ff_cold) from the transistors', against the project's limit of 1 dB. Three attempts are recorded in design failures, "Compression model against the transistors' tone levels".
- S22 in the band is -2.51 dB at 57 GHz at ff_cold in low power, against the project's limit of -8 dB. Eight of the ten corner and mode points lie above -8 dB, all at 57 GHz. Q3's output conductance, about its fT times Cmu, sets the output's real part and moves with the mode and the HBT corner. Six attempts are recorded in design failures, "Output match over the band" and "Output match over the band, second round". The best reached -7.53 dB, with the high-gain S21 at ss_hot 2.8 dB lower and more low-power current than the current rows over mismatch allow.
- The stretch row of -20 dBm on the model's input P1dB is missed, with -25.66 dBm at tt, -21.82 dBm at ss_cold, -22.62 dBm at ss_hot, -30.70 dBm at ff_cold and -30.65 dBm at ff_hot.
- The stretch row of -20 dBm on the transistors' input P1dB is missed, with -25.98 dBm at tt, -21.51 dBm at ss_cold, -21.16 dBm at ss_hot, -29.58 dBm at ff_cold and -30.03 dBm at ff_hot. The output stage compresses first, and ff_cold has the most gain. The best of three attempts reached -24.18 dBm at tt and -29.62 dBm at ff_cold on an earlier core (design failures, "Input P1dB toward the stretch row").
- The stretch row of -10 dB on S22 is missed, with -2.51 dB at 57 GHz at ff_cold in low power. The attempts under "Output match over the band" in design failures came below -10 dB only with a short RFOUT pull-down (-8.1 to -10.3 dB), which took the low-power S21 at ss_hot to 5.3 to 6.5 dB.
- The stretch row of -10 dB on S11 is missed, with -9.90 dB at ff_cold in low power (-10.82 dB in high gain there). The retune around the bypasses traded it against the low-power S21 and S11 over mismatch at ff_cold (design failures, "Retune around the mismatch samples of least gain and most current"). It was -11.00 dB before the bypasses.

These were seen but not mended:

- The model's noise figure reads 0.40 to 0.71 dB below the ``noise`` bench's (see The model).
- The stability factor mu first falls below 1 with every ground link tripled. With the ports' grounds at the reference it is then 0.952 at ff_cold in low power (``make ground-margin``, commit 5ef0118, extracted). The retune was not undone for it, because the tripled case is no requirement and the rows over mismatch are (design failures, "Ground links tripled"). Inductance between a port's ground and the reference was not swept on its own.
