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

It took about 30 minutes in the run below and never runs more than three simulations at once. The crossings are corners in ``benches/crossings.toml``, which includes the sign-off configuration, so ``signoff sim`` runs the same benches and rows there. To add a crossing, you add a ``[[corner]]`` to that file. Each crossing's output is in ``build/crossings/NAME``, its log in ``build/crossings/NAME.log``, and the table below is written to ``build/crossings/table.rst``. Mismatch rows are left out (``--samples 0``).

Every row is taken at every crossing, including rows that the sign-off configuration limits to some corners. The two supply current rows bind at the typical corner only, so their figures here are for information. The row for start-up at 1.14 V and -20 C always runs at that supply and temperature, with the crossing's process, resistor, capacitor and HBT corners.

Results
-------

Figures are from the extracted core with the bypasses, the drawn straps and the ground network, simulated by ``make crossings`` at commit 3dc5201 on 2026-12-24, whose circuits and layout are those of commit 5ef0118 that the README reports. A figure in bold lies outside its row's limit.

Run with ``make crossings`` on 2026-12-24.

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
     - 19.685
     - 18.675
     - 29.114
     - 27.538
     - 19.613
     - 17.867
     - 29.282
     - 27.843
   * - High-gain noise figure at 60 GHz, from .noise
     - at most 6.5 dB
     - 4.7032
     - 5.9227
     - 3.0087
     - 4.0404
     - 4.5961
     - 5.9397
     - 3.0075
     - 4.0326
   * - S11 from 57 to 64 GHz, both modes
     - at most -8 dB
     - -14.432
     - -14.495
     - -9.8362
     - -10.208
     - -12.443
     - -12.491
     - -12.053
     - -13.853
   * - Low-power S21 at 60 GHz
     - at least 6 dB
     - 9.1261
     - 8.5151
     - 14.721
     - 13.909
     - 8.719
     - 7.5173
     - 15.994
     - 15.273
   * - Stability factor mu from 1 to 120 GHz, both modes
     - at least 1
     - 1.0963
     - 1.0952
     - 1.1007
     - 1.112
     - 1.1171
     - 1.116
     - 1.0928
     - 1.0947
   * - Bias start-up: PTAT voltage over VT ln 8 after a supply ramp
     - at least 0.9, at most 1.1
     - 1.0055
     - 1.0286
     - 1.0077
     - 1.0282
     - 1.0047
     - 1.0238
     - 1.0131
     - 1.0326
   * - Bias start-up at 1.14 V and -20 C
     - at least 0.9, at most 1.1
     - 1.0055
     - 1.0055
     - 1.0077
     - 1.0077
     - 1.0047
     - 1.0047
     - 1.0087
     - 1.0087
   * - High-gain supply current
     - at most 10 mA
     - 5.8459
     - 8.706
     - 7.3021
     - **10.432**
     - 6.9798
     - 9.674
     - 6.3334
     - 9.129
   * - Low-power supply current
     - at most 3.5 mA
     - 2.1463
     - 3.1264
     - 2.6441
     - **3.7653**
     - 2.5839
     - **3.6149**
     - 2.2496
     - 3.2145
   * - PTAT settles into 0.9 to 1.1 of VT ln 8 after VDD reaches 95 % of its value
     - at most 2 us
     - 0.30786
     - 0.28076
     - 0.22993
     - 0.24411
     - 0.26711
     - 0.27725
     - 0.22886
     - 0.25425
   * - Q1 and Q3 currents back within 5 % after each HG edge
     - at most 1 us
     - 0.20438
     - 0.23214
     - 0.20081
     - 0.15718
     - 0.18114
     - 0.15135
     - 0.22842
     - 0.24417
   * - Lowest PTAT ratio while HG toggles 0, 1, 0
     - at least 0.9
     - 0.96981
     - 0.99365
     - 0.97172
     - 1.0008
     - 0.97241
     - 1.001
     - 0.96949
     - 0.9969
   * - Highest PTAT ratio while HG toggles 0, 1, 0
     - at most 1.1
     - 1.0406
     - 1.0637
     - 1.0446
     - 1.0568
     - 1.0359
     - 1.0455
     - 1.0593
     - 1.0719
   * - Q1's lowest current over 100 ps HG edges, over its settled low-power current
     - at least 0.8
     - 0.91418
     - 0.92531
     - 0.91867
     - 0.95787
     - 0.92443
     - 0.95871
     - 0.89664
     - 0.93609
   * - Q1's highest current over 100 ps HG edges, over its settled high-gain current
     - at most 1.2
     - 1.0876
     - 1.0872
     - 1.0918
     - 1.0562
     - 1.0688
     - 1.0304
     - 1.1331
     - 1.1052
   * - Supply current with HG left open (low power selected)
     - at most 3.5 mA
     - 2.1464
     - 3.1264
     - 2.6441
     - **3.7653**
     - 2.5839
     - **3.6149**
     - 2.2496
     - 3.2145
   * - Stability factor mu from 1 to 120 GHz with every ground link doubled, both modes
     - at least 1
     - 1.0963
     - 1.0952
     - 1.0409
     - 1.0761
     - 1.0982
     - 1.116
     - 1.0913
     - 1.0945
   * - S11 from 57 to 64 GHz with every ground link doubled, both modes
     - at most -8 dB
     - -12.819
     - -12.735
     - -11.895
     - -12.652
     - -12.328
     - -12.32
     - -12.753
     - -12.385
   * - Stability factor mu from 1 to 120 GHz with VSS on a supply pad, both modes
     - at least 1
     - 1.0963
     - 1.0952
     - 1.1171
     - 1.1159
     - 1.1171
     - 1.1159
     - 1.096
     - 1.0915
   * - Stability factor mu from 1 to 120 GHz with VSS on a supply pad and every ground link doubled, both modes
     - at least 1
     - 1.0963
     - 1.0952
     - 1.1134
     - 1.1136
     - 1.1171
     - 1.1159
     - 1.0779
     - 1.079
   * - S22 from 57 to 64 GHz, both modes
     - at most -8 dB
     - **-6.0906**
     - **-6.5344**
     - **-2.5284**
     - **-2.5624**
     - **-3.2935**
     - **-3.3116**
     - **-3.7015**
     - **-3.9761**

- ss_cold_lowv: S22 from 57 to 64 GHz, both modes, -6.0906 (missed)
- ss_hot_highv: S22 from 57 to 64 GHz, both modes, -6.5344 (missed)
- ff_cold_lowv: S22 from 57 to 64 GHz, both modes, -2.5284 (missed)
- ff_hot_lowv: High-gain supply current, 10.432 (missed)
- ff_hot_lowv: Low-power supply current, 3.7653 (missed)
- ff_hot_lowv: Supply current with HG left open (low power selected), 3.7653 (missed)
- ff_hot_lowv: S22 from 57 to 64 GHz, both modes, -2.5624 (missed)
- ss_fastpass_cold: S22 from 57 to 64 GHz, both modes, -3.2935 (missed)
- ss_fastpass_hot: Low-power supply current, 3.6149 (missed)
- ss_fastpass_hot: Supply current with HG left open (low power selected), 3.6149 (missed)
- ss_fastpass_hot: S22 from 57 to 64 GHz, both modes, -3.3116 (missed)
- ff_slowpass_cold: S22 from 57 to 64 GHz, both modes, -3.7015 (missed)
- ff_slowpass_hot: S22 from 57 to 64 GHz, both modes, -3.9761 (missed)

Every RF row that binds holds at every crossing. Low-power S21 is lowest at ss_fastpass_hot (7.52 dB) and the noise figure highest there (5.94 dB). mu is 1.093 or more with the links as drawn (ff_slowpass_cold), 1.041 or more with every link doubled (ff_cold_lowv) and 1.078 or more with VSS on a supply pad and every link doubled (ff_slowpass_cold). S11 is -9.84 dB at worst (ff_cold_lowv, low power). The PTAT ratio stays within 0.969 and 1.072 through the HG toggles, and Q1 stays within 0.897 and 1.133 of its settled currents over the 100 ps HG edges, both worst at the slow-passive crossings. S22 misses -8 dB at every crossing, as at the sign-off corners, and stays on the pending list. The supply currents miss at ff_hot_lowv (10.43 mA in high gain and 3.77 mA in low power) and at ss_fastpass_hot (3.61 mA in low power). The specification's supply current limits bind at the typical corner only, so these figures are for information, and the same current with HG open is the pending item ``open_idd``.

An earlier run, at commit 8e24366 with Le of 4.15 pH, missed mu at ff_slowpass_cold (-1.13 at 45.5 GHz in low power). Le was raised to 6 pH, as the design failures describe.

First run
---------

The first run, on the schematic with estimated wire loads before the amplifier was re-centred and before the third attempt on the mode change, missed mu at every fast crossing (-1.25 to -1.28 in low power, 0.789 in high gain at ff_slowpass_cold), and the PTAT ratio left its window after an HG edge at seven of the eight crossings (lowest 0.780 at ff_slowpass_cold). The tank resistors and the halved high-gain legs described in the design failures mended both. A scratch sweep of the sp deck then found mu of -1.15 at ff_slowpass_cold with a 500 ohm resistor across Lc1, which is why that resistor is 400 ohm.
