# LugVband

LugVband is a 57 to 64 GHz low-noise amplifier IP in IHP SG13G2 for the receive front end of a 60 GHz radio. It has three npn13G2 common-emitter stages. The input stage uses base-emitter transformer feedback, so the feedback sets the 50 ohm input and no large emitter coil is needed. A self-biased PTAT generator holds the gm of every stage over temperature, and a static pin (HG) selects high-gain or low-power operation.

```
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
```

Each collector coil has a fixed MIM (Ct1 to Ct3) and a resistor (Rs1 to Rs3) across it, so the tanks move little between the modes and the amplifier stays stable at the fast corners. RFOUT has a 1 kohm pull-down to VSS.

The core is drawn as two explicit blocks, the RF row and the bias block, each in its own Magic script. Every stage closes its RF loop on a local ground mesh, and the inductance that its straps to the coil pins still carry is simulated in every bench.

## Results

Every figure below comes from one `.ci/run` on a clean clone of commit defdc61 with an empty HOME, on 2026-12-23, which took 22 min 12 s. The rows that it shares with the earlier run of commit fcbb184 give the same figures, because the circuit and the layout did not change. Every row is simulated on the extracted core (`lvb_core` drawn in Magic, capacitance extracted) with the drawn straps and the lumped coils around it, and the model rows come from the Python model with its parameters taken from those transistors at each corner. "Worst" is the worst value over the five corners, or over 30 mismatch seeds at tt where the row says so, and the margin is taken from it. The datasheet (`doc/datasheet.rst`) gives the same run's minimum, typical and maximum of every row, and its curves.

| Row | Limit | Worst | Margin | Corner | State |
|---|---|---|---|---|---|
| High-gain S21 at 60 GHz | at least 12 dB | 18.04 dB | 6.04 dB | ss_hot | met |
| High-gain NF at 60 GHz | at most 6.5 dB | 5.62 dB | 0.88 dB | ss_hot | met |
| S11, 57 to 64 GHz, both modes | at most -8 dB | -11.99 dB | 3.99 dB | ff_cold, HG | met |
| Low-power S21 at 60 GHz | at least 6 dB | 7.78 dB | 1.78 dB | ss_hot | met |
| Stability factor mu, 1 to 120 GHz, both modes | above 1 | 1.095 | 0.095 | ss_hot | met |
| Start-up (PTAT ratio) | 0.9 to 1.1 | 1.032 | 0.068 | ff_hot | met |
| Start-up at 1.14 V and -20 C | 0.9 to 1.1 | 1.008 | 0.092 | ff_cold | met |
| High-gain supply current | at most 10 mA | 7.51 mA | 2.49 mA | tt | met |
| Low-power supply current | at most 3.5 mA | 2.71 mA | 0.79 mA | tt | met |
| Whole circuit, 60 GHz tone, tt | at least 12 dB | 23.74 dB | 11.74 dB | tt | met |
| Whole circuit, 60 GHz tone | at least 12 dB | 18.00 dB | 6.00 dB | ss_hot | met |
| High-gain S21 over mismatch | at least 12 dB | 21.64 dB | 9.64 dB | tt, 30 seeds | met |
| High-gain NF over mismatch | at most 6.5 dB | 4.07 dB | 2.43 dB | tt, 30 seeds | met |
| S11 over mismatch | at most -8 dB | -12.89 dB | 4.89 dB | tt, 30 seeds | met |
| Start-up over mismatch | 0.9 to 1.1 | 1.044 | 0.056 | tt, 30 seeds | met |
| Model against transistors, S21 at 60 GHz | at most 1 dB | 0.17 dB | 0.83 dB | ff_cold | met |
| Drawn core NF (`lugvband_core`) | at most 6.5 dB | 5.62 dB | 0.88 dB | ss_hot | met |
| S11 stretch | at most -10 dB | -11.99 dB | 1.99 dB | ff_cold, HG | met (stretch row) |
| Input P1dB stretch, on the model | at least -20 dBm | -30.78 dBm | -10.78 dB | ff_hot | missed (stretch row), pending |

The drawn core passes DRC and LVS, and `lugvband_core` ends in SIGNOFF PASS. `lugvband` ends in SIGNOFF OPEN, because the project rows `open_idd` and `model_p1db` below fail, and both are listed in `signoff/pending`. The three planted faults are caught in the same run: a reversed transformer dot fails S11 (-3.77 dB at ff_cold), a second tank resistor drawn at the first one's length fails the model agreement (1.46 to 2.32 dB over the corners), and PTAT buses that start one column late fail LVS.

The project adds rows of its own, taken in the same run:

| Row | Limit | Worst | Margin | Corner | State |
|---|---|---|---|---|---|
| High-gain supply current over mismatch | at most 10 mA | 8.41 mA | 1.59 mA | tt, 30 seeds | met |
| Low-power supply current over mismatch | at most 3.5 mA | 3.09 mA | 0.41 mA | tt, 30 seeds | met |
| mu over mismatch, both modes | above 1 | 1.103 | 0.103 | tt, 30 seeds | met |
| Start-up settling after VDD reaches 95 % | at most 2 us | 0.25 us | 1.75 us | ss_hot | met |
| Q1 and Q3 current recovery after an HG edge | at most 1 us | 0.16 us | 0.84 us | ff_hot | met |
| Lowest PTAT ratio during HG toggles | at least 0.9 | 0.971 | 0.071 | ss_cold | met |
| Highest PTAT ratio during HG toggles | at most 1.1 | 1.068 | 0.032 | ff_hot | met |
| Q1's lowest current over 100 ps HG edges, over its settled value | at least 0.8 | 0.918 | 0.118 | ss_cold | met |
| Q1's highest current over 100 ps HG edges, over its settled value | at most 1.2 | 1.091 | 0.109 | tt | met |
| Supply current with HG open | at most 3.5 mA | 3.68 mA | -0.18 mA | ff_hot | missed, pending |
| Input P1dB on the transistors, stretch | at least -20 dBm | -28.38 dBm | -8.38 dB | ff_cold | missed (stretch row), pending |
| Model against transistors, input P1dB | at most 1 dB | 2.45 dB | -1.45 dB | ss_hot | missed, pending |

The `p1db` bench gives the transistors' compression at every corner, from the operating point (its supply current is checked against a power-up's in the same run), with a 60 GHz tone at six levels from -45 to -18 dBm. The model's input P1dB stands beside it:

| Corner | Small-signal gain | Transistors' input P1dB | Transistors' output P1dB | Model's input P1dB | Model error |
|---|---|---|---|---|---|
| tt | 23.70 dB | -25.39 dBm | -2.69 dBm | -26.84 dBm | 1.45 dB |
| ss_cold | 19.79 dB | -21.69 dBm | -2.90 dBm | -23.10 dBm | not judged |
| ss_hot | 17.96 dB | -21.86 dBm | -4.90 dBm | -24.31 dBm | 2.45 dB |
| ff_cold | 28.46 dB | -28.38 dBm | -0.92 dBm | -30.16 dBm | 1.78 dB |
| ff_hot | 27.08 dB | -28.33 dBm | -2.25 dBm | -30.78 dBm | not judged |

The output stage compresses first, so the corners with the most gain have the lowest input P1dB. The model scales each stage by the current gain that its lone device keeps under drive and clips its collector at the device's knee and breakdown. It reads 1.45 to 2.45 dB below the transistors, where the earlier model read 5 dB above them, and its row stays pending after the three attempts recorded in `doc/failures.rst`.

High-gain S21 runs from 18.0 dB (ss_hot) to 28.6 dB (ff_cold), a spread of 10.5 dB, and low-power S21 from 7.8 to 14.8 dB. Most of it comes from the kit's HBT corner, which moves the transit time and the junction capacitances, so fT moves while the PTAT bias holds gm. The gain peaks at 57.5 to 60.5 GHz in high gain and at 60 to 64 GHz in low power. The stability factor's worst value sits at 1 GHz, where the RFOUT pull-down sets it, and in the band mu is 1.25 or more at every corner (1.248 at ff_cold in low power, the `mu_band_min` figure of the `sp` bench), and at the eight crossings of `make crossings` mu holds its floor of 1.095 as well. The tone bench agrees with S21 within 0.04 dB at every corner (23.74 against 23.77 dB at tt, 18.00 against 18.04 dB at ss_hot). Over 30 seeds at tt, high-gain S21 spans 21.6 to 25.2 dB and the PTAT ratio 0.977 to 1.044.

## Layout

![Layout of lvb_core](doc/lvb_core_layout.png)

The core is 237 um wide and 213.5 um high (50,600 um²). The RF block (`layout/lvb_rf.tcl`) stands at the top edge, where the coil pins are, with Q1's references beside it and QR23 between Q2 and Q3. Each stage's tank MIM, loss resistor, coupling MIM and filter MIM sit at its collector on a Metal1 and Metal2 ground mesh that ties its emitters, substrate ties and filter MIM frame. The bias block (`layout/lvb_bias.tcl`) holds the 8 and 64 unit PTAT array in an 11 by 10 common-centroid grid with a dummy ring, the mirror and legs in two interdigitated PMOS arrays with dummies, and HG with its inverter at the bottom edge between VSS shields. `layout/lvb_core.tcl` places the two and joins VB1, VB23, VDD and VSS in the channel between them. The picture is drawn by `make layout-picture`.

The straps between the devices and the coil pins carry 2.2 to 15.2 pH each. `make layout` prints their drawn lengths and widths, `spice/lvb_straps.spice` holds each as an inductor beside its length and width, and every bench places them in series with the coils. Their values are the partial self-inductance of a straight bar of rectangular cross-section (F. W. Grover, "Inductance Calculations: Working Formulas and Tables", the formula for a straight conductor of rectangular cross-section), and a test fails where the file and the drawing disagree.

`make layout` also holds every DC path (1,217 of them) to the kit's current limits with 20 % margin, from the currents of `make currents` at ff_hot in high gain, and fails naming any path that falls short. In the CI run of commit fcbb184 the tightest is Q1's left ground return on Metal2, 24.7 % above its current. The datasheet lists every path. signoff checks none of this, so it is the project's own check.

## Ports

| Port | Direction | Function |
|---|---|---|
| RFIN | input | RF input, 50 ohm, DC blocked on chip |
| RFOUT | output | RF output, 50 ohm, DC blocked on chip |
| HG | input | VDD for high gain, 0 V or open for low power |
| VDD | supply | 1.14 to 1.26 V |
| VSS | ground | substrate and RF ground |

## Files

| Path | Contents |
|---|---|
| `xschem/` | leaf cells `lvb_input_stage`, `lvb_gain_stage`, `lvb_ptat`, `lvb_bias_dist` |
| `spice/` | `lvb_core` (the drawn core), `lvb_straps` (the drawn straps), `lvb_coils` (the straps and coils around the core), `lvb_lna` (the IP as delivered), `lvb_coil`, `lvb_xfmr` |
| `layout/` | Magic Tcl of the RF block, the bias block and the core, their drawing helpers, the current-limit check, the PCell generator and the picture script |
| `benches/` | ngspice decks `sp`, `noise`, `startup`, `tran`, `mode`, `p1db` and `currents`, the crossing corners for `make crossings` and the configuration of `make currents` |
| `model/` | the gain, noise and compression model (`lvb_model.py`) and its corner bench (`bench.py`), which also runs the `p1db` bench's tone levels for the row `model_p1db` |
| `scripts/rfmeas.py` | S-parameter, noise figure and tone measurements for the benches |
| `scripts/straps.py` | strap inductance from the drawn lengths and widths, and its check against `spice/lvb_straps.spice` |
| `scripts/p1db.py` | gain of each tone level of the `p1db` bench, its operating-point check, and the input and output P1dB |
| `scripts/plots.py`, `scripts/datasheet_table.py` | datasheet plots and the table of figures over the corners |
| `scripts/crossings_table.py` | collects the crossing runs into one table |
| `signoff/` | sign-off configurations (`lugvband` for every row, `lugvband_core` for the drawn core), their locked limits and the pending list |
| `tests/` | model, measurement, strap and current-limit tests, their cases, and the planted faults in `tests/faults/` |
| `doc/` | datasheet and its plots, the DC path table, design review, design failures, crossing runs, layout picture |

## Use

The project needs the `signoff` command on PATH, with ngspice, xschem, Magic, KLayout and the IHP SG13G2 PDK under `$PDK_ROOT`. `signoff` is the sign-off tool of the project, and only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list. The Python packages, the KLayout module among them, come from `requirements.txt` into `build/venv`.

```
make sim      # netlists, layout, Python environment, main figures and the model at the typical corner
make check    # netlists, layout, Python environment, measurement and layout tests
```

`make layout` writes the core layout to `build/layout/lvb_core.gds` and checks its current limits. `make signoff` runs the whole sign-off of both configurations, and `.ci/run` runs everything that CI runs. Three targets run outside CI and record their results in the documents: `make crossings` runs the crossing corners, `make datasheet` runs the benches at every corner, draws `doc/plots/` and copies the DC path table (about 9 min on 3 cores), and `make currents` prints the branch currents at ff_hot that the layout is drawn for. After `make signoff`, `scripts/datasheet_table.py build/signoff/lugvband` prints the datasheet's table.

The IP has no digital logic: HG drives a transistor inverter, so there is no RTL, logic testbench or digital flow.
