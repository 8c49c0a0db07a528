Crossings
=========

The five sign-off corners move the MOS devices, the npn13G2 HBTs, the resistors and the MIM capacitors together, and pair each process corner with one supply. The specification's ranges also allow the crossings between them: slow and cold, fast at the low supply, and transistors against passives. Each crossing runs once, outside CI, with the shortest bench of each block:

.. list-table::
   :header-rows: 1

   * - Bench
     - Block and figures
   * - ``startup``
     - PTAT start-up, its settling time and the supply current, both modes
   * - ``sp``
     - gain, input match and stability factor, both modes
   * - ``noise``
     - noise figure at 60 GHz in high gain
   * - ``mode``
     - HG toggling at run time and an open HG pin

In the kit the ``hbt`` corner scales the junction capacitances, transit time, saturation current and series resistances of npn13G2, so the HBTs are the amplifying transistors of this design and move with the MOS corner, against the rppd and rhigh resistors and the MIM capacitors. The MOS and HBT corners are not split from each other. A trial of both splits at 1.14 V (ss MOS with fast HBTs at -20 C, ff MOS with slow HBTs at 85 C) found only what the table already shows: start-up held, and low-power stability fell below 1 wherever the HBTs were fast.

Running the crossings
---------------------

You run every crossing with one target:

.. code-block:: none

   make crossings

It takes about two minutes and never runs more than three simulations at once. The crossings are corners in ``benches/crossings.toml``, which includes the sign-off configuration, so ``signoff sim`` runs the same benches and rows there. To add a crossing, you add a ``[[corner]]`` to that file. Each crossing's output is in ``build/crossings/NAME``, its log in ``build/crossings/NAME.log``, and the table below is written to ``build/crossings/table.rst``. Mismatch rows are left out (``--samples 0``).

Every row is taken at every crossing, including rows that the sign-off configuration limits to some corners. The two supply current rows bind at the typical corner only, so their figures here are for information. The row for start-up at 1.14 V and -20 C always runs at that supply and temperature, with the crossing's process, resistor, capacitor and HBT corners.

Results
-------

Figures are from the extracted core, simulated by ``make crossings`` at commit 98805f4, the commit whose clean-clone CI run the README reports. A figure in bold lies outside its row's limit.

Run with ``make crossings`` on 2026-12-22.

.. list-table::
   :header-rows: 1

   * - Crossing
     - MOS
     - Resistors
     - Capacitors
     - HBT
     - VDD (V)
     - Temperature (C)
   * - ss_cold_lowv
     - ss
     - wcs
     - wcs
     - wcs
     - 1.14
     - -20
   * - ss_hot_highv
     - ss
     - wcs
     - wcs
     - wcs
     - 1.26
     - 85
   * - ff_cold_lowv
     - ff
     - bcs
     - bcs
     - bcs
     - 1.14
     - -20
   * - ff_hot_lowv
     - ff
     - bcs
     - bcs
     - bcs
     - 1.14
     - 85
   * - ss_fastpass_cold
     - ss
     - bcs
     - bcs
     - wcs
     - 1.14
     - -20
   * - ss_fastpass_hot
     - ss
     - bcs
     - bcs
     - wcs
     - 1.14
     - 85
   * - ff_slowpass_cold
     - ff
     - wcs
     - wcs
     - bcs
     - 1.26
     - -20
   * - ff_slowpass_hot
     - ff
     - wcs
     - wcs
     - bcs
     - 1.26
     - 85

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold_lowv
     - ss_hot_highv
     - ff_cold_lowv
     - ff_hot_lowv
     - ss_fastpass_cold
     - ss_fastpass_hot
     - ff_slowpass_cold
     - ff_slowpass_hot
   * - High-gain S21 at 60 GHz
     - at least 12 dB
     - 19.757
     - 18.548
     - 27.991
     - 26.459
     - 19.788
     - 17.832
     - 28.419
     - 26.925
   * - High-gain noise figure at 60 GHz, from .noise
     - at most 6.5 dB
     - 4.182
     - 5.3561
     - 2.6743
     - 3.6303
     - 4.0859
     - 5.3569
     - 2.6687
     - 3.6192
   * - S11 from 57 to 64 GHz, both modes
     - at most -8 dB
     - -15.256
     - -14.701
     - -10.572
     - -11.645
     - -15.589
     - -15.961
     - -11.434
     - -13.395
   * - Low-power S21 at 60 GHz
     - at least 6 dB
     - 9.1539
     - 8.4596
     - 14.804
     - 13.97
     - 9.2764
     - 7.8956
     - 15.267
     - 14.537
   * - Stability factor mu from 1 to 120 GHz, both modes
     - at least 1
     - 1.0963
     - 1.0952
     - 1.1171
     - 1.1159
     - 1.1171
     - 1.1159
     - 1.0963
     - 1.0952
   * - Bias start-up: PTAT voltage over VT ln 8 after a supply ramp
     - at least 0.9, at most 1.1
     - 1.0062
     - 1.0296
     - 1.0078
     - 1.0284
     - 1.0055
     - 1.0245
     - 1.0135
     - 1.0331
   * - Bias start-up at 1.14 V and -20 C
     - at least 0.9, at most 1.1
     - 1.0062
     - 1.0062
     - 1.0078
     - 1.0078
     - 1.0055
     - 1.0055
     - 1.0088
     - 1.0088
   * - High-gain supply current
     - at most 10 mA
     - 5.486
     - 8.1513
     - 6.8609
     - 9.7985
     - 6.552
     - 9.0559
     - 5.9551
     - 8.5787
   * - Low-power supply current
     - at most 3.5 mA
     - 2.0215
     - 2.9384
     - 2.4931
     - **3.5498**
     - 2.4345
     - 3.3989
     - 2.1218
     - 3.0312
   * - PTAT settles into 0.9 to 1.1 of VT ln 8 after VDD reaches 95 % of its value
     - at most 2 us
     - 0.12494
     - 0.14929
     - 0.095336
     - 0.14171
     - 0.10929
     - 0.16261
     - 0.077214
     - 0.14203
   * - Q1 and Q3 currents back within 5 % after each HG edge
     - at most 1 us
     - 0.13676
     - 0.15446
     - 0.13792
     - 0.10361
     - 0.11868
     - 0.10144
     - 0.15676
     - 0.16675
   * - Lowest PTAT ratio while HG toggles 0, 1, 0
     - at least 0.9
     - 0.97095
     - 0.99645
     - 0.96544
     - 0.99949
     - 0.9647
     - 0.98953
     - 0.97374
     - 0.99904
   * - Highest PTAT ratio while HG toggles 0, 1, 0
     - at most 1.1
     - 1.0375
     - 1.0624
     - 1.041
     - 1.0554
     - 1.034
     - 1.0452
     - 1.0537
     - 1.0691
   * - Supply current with HG left open (low power selected)
     - at most 3.5 mA
     - 2.0215
     - 2.9384
     - 2.4931
     - **3.5498**
     - 2.4345
     - 3.3989
     - 2.1217
     - 3.0312

- ff_hot_lowv: Low-power supply current, 3.5498 (missed)
- ff_hot_lowv: Supply current with HG left open (low power selected), 3.5498 (missed)

Every RF row holds at every crossing. Low-power S21 is lowest at ss_fastpass_hot (7.90 dB), the noise figure is highest at ss_fastpass_hot and ss_hot_highv (5.36 dB), and mu stays at 1.095 or above, set by the RFOUT pull-down below the band. The PTAT ratio stays within 0.965 to 1.069 through the HG toggles. The only misses are the two supply currents in low power at ff_hot_lowv (3.55 mA). The low-power limit of the specification binds at tt only, so that figure is for information, and the same current with HG open is the project's open item ``open_idd``, missed at ff_hot as well.

First run
---------

The first run, on the schematic with estimated wire loads before the amplifier was re-centred and before the third attempt on the mode change, missed mu at every fast crossing (-1.25 to -1.28 in low power, 0.789 in high gain at ff_slowpass_cold), and the PTAT ratio left its window after an HG edge at seven of the eight crossings (lowest 0.780 at ff_slowpass_cold). The tank resistors and the halved high-gain legs described in the design failures mended both. A scratch sweep of the sp deck then found mu of -1.15 at ff_slowpass_cold with a 500 ohm resistor across Lc1, which is why that resistor is 400 ohm.
