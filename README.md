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

## Results

Every figure below comes from one `.ci/run` on a clean clone of commit b9db4ba, with an empty HOME, on 2026-12-22, which took 10 min 21 s. Every row is simulated on the extracted core (`lvb_core` drawn in Magic, capacitance extracted) with the lumped coil models around it, and the model rows come from the Python model with its parameters taken from those transistors at each corner. "Worst" is the worst value over the five corners, or over 30 mismatch seeds at tt where the row says so, and the margin is taken from it. The datasheet (`doc/datasheet.rst`) gives the same run's minimum, typical and maximum of every row, and its curves.

| Row | Limit | Worst | Margin | Corner | State |
|---|---|---|---|---|---|
| High-gain S21 at 60 GHz | at least 12 dB | 17.92 dB | 5.92 dB | ss_hot | met |
| High-gain NF at 60 GHz | at most 6.5 dB | 5.46 dB | 1.04 dB | ss_hot | met |
| S11, 57 to 64 GHz, both modes | at most -8 dB | -10.51 dB | 2.51 dB | ff_cold, LP | met |
| Low-power S21 at 60 GHz | at least 6 dB | 7.87 dB | 1.87 dB | ss_hot | met |
| Stability factor mu, 1 to 120 GHz, both modes | above 1 | 1.095 | 0.095 | ss_hot | met |
| Start-up (PTAT ratio) | 0.9 to 1.1 | 1.032 | 0.068 | ff_hot | met |
| Start-up at 1.14 V and -20 C | 0.9 to 1.1 | 1.008 | 0.092 | ff_cold | met |
| High-gain supply current | at most 10 mA | 7.51 mA | 2.49 mA | tt | met |
| Low-power supply current | at most 3.5 mA | 2.71 mA | 0.79 mA | tt | met |
| Whole circuit, 60 GHz tone, tt | at least 12 dB | 23.64 dB | 11.64 dB | tt | met |
| Whole circuit, 60 GHz tone | at least 12 dB | 17.88 dB | 5.88 dB | ss_hot | met |
| High-gain S21 over mismatch | at least 12 dB | 21.98 dB | 9.98 dB | tt, 30 seeds | met |
| High-gain NF over mismatch | at most 6.5 dB | 3.93 dB | 2.57 dB | tt, 30 seeds | met |
| S11 over mismatch | at most -8 dB | -13.40 dB | 5.40 dB | tt, 30 seeds | met |
| Start-up over mismatch | 0.9 to 1.1 | 1.076 | 0.024 | tt, 30 seeds | met |
| Model against transistors, S21 at 60 GHz | at most 1 dB | 0.30 dB | 0.70 dB | ff_cold | met |
| Drawn core NF (`lugvband_core`) | at most 6.5 dB | 5.46 dB | 1.04 dB | ss_hot | met |
| S11 stretch | at most -10 dB | -10.51 dB | 0.51 dB | ff_cold, LP | met (stretch row) |
| Input P1dB stretch, on the model | at least -20 dBm | -27.25 dBm | -7.25 dB | ff_cold | missed (stretch row), pending |

The drawn core passes DRC and LVS, and `lugvband_core` ends in SIGNOFF PASS. `lugvband` ends in SIGNOFF OPEN, because the project row `open_idd` below fails, and it is listed in `signoff/pending`. The three planted faults are caught in the same run: a reversed transformer dot fails S11 (-2.83 dB at ff_cold), a second tank resistor drawn at the first one's length fails the model agreement (1.55 to 2.39 dB), and two PTAT units drawn without emitters fail LVS.

The transistor-level power sweep (`make p1db`, tt, high gain, extracted, outside CI) gives an input P1dB of -24.49 dBm against the gain at -40 dBm. The model gives -19.54 dBm at tt, about 5 dB higher, because its stages clip hard at the knee of the output curve while the transistors compress gradually. The model's noise figure reads 0.35 to 0.60 dB below the `noise` bench, and its S21 reads 0.24 to 0.30 dB above the transistors.

The project adds rows of its own, taken in the same run:

| Row | Limit | Worst | Margin | Corner | State |
|---|---|---|---|---|---|
| High-gain supply current over mismatch | at most 10 mA | 8.42 mA | 1.58 mA | tt, 30 seeds | met |
| Low-power supply current over mismatch | at most 3.5 mA | 3.09 mA | 0.41 mA | tt, 30 seeds | met |
| mu over mismatch, both modes | above 1 | 1.103 | 0.103 | tt, 30 seeds | met |
| Start-up settling after VDD reaches 95 % | at most 2 us | 0.19 us | 1.81 us | ss_hot | met |
| Q1 and Q3 current recovery after an HG edge | at most 1 us | 0.15 us | 0.85 us | ff_hot | met |
| Lowest PTAT ratio during HG toggles | at least 0.9 | 0.971 | 0.071 | ss_cold | met |
| Highest PTAT ratio during HG toggles | at most 1.1 | 1.067 | 0.033 | ff_hot | met |
| Supply current with HG open | at most 3.5 mA | 3.68 mA | -0.18 mA | ff_hot | missed, pending |

The gain spread over the corners is wide: high-gain S21 runs from 17.9 dB (ss_hot) to 28.6 dB (ff_cold), and low-power S21 from 7.9 to 15.4 dB. Most of it comes from the kit's HBT corner, which moves the transit time and the junction capacitances, so fT moves while the PTAT bias holds gm. The stability factor's worst value sits at 1 GHz, where the RFOUT pull-down sets it. In the band, mu is 1.28 or more at every corner in both modes (`mu_band_min` of the `sp` bench). The gain peaks at 57.5 to 60.5 GHz in high gain and at 60 to 64 GHz in low power, and the tone bench agrees with S21 within 0.04 dB at every corner. The crossings of the specification's ranges are in `doc/crossings.rst`.

![Layout of lvb_core](doc/lvb_core_layout.png)

The picture is drawn by `make layout-picture` from `build/layout/lvb_core.gds`. The core is 44,759 um², and most of its area is the three supply-filter MIMs, the two bias bypass MIMs and the row of bias PMOS legs.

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
| `spice/` | `lvb_core` (the drawn core), `lvb_coils` (the coils around it), `lvb_lna` (the two together), `lvb_coil`, `lvb_xfmr` |
| `layout/` | Magic Tcl of the drawn core, its PCell generator and its picture script |
| `benches/` | ngspice decks `sp`, `noise`, `startup`, `tran`, `mode` and `p1db`, the crossing corners for `make crossings` and the power sweep configuration for `make p1db` |
| `model/` | the gain, noise and compression model (`lvb_model.py`) and its corner bench (`bench.py`) |
| `scripts/rfmeas.py` | S-parameter, noise figure and tone measurements for the benches |
| `scripts/p1db.py` | transistor-level power sweep and its input P1dB |
| `scripts/plots.py`, `scripts/datasheet_table.py` | datasheet plots and the table of figures over the corners |
| `scripts/crossings_table.py` | collects the crossing runs into one table |
| `signoff/` | sign-off configurations (`lugvband` for every row, `lugvband_core` for the drawn core), their locked limits and the pending list |
| `tests/` | model and measurement tests, their cases, and the planted faults in `tests/faults/` |
| `doc/` | datasheet and its plots, design review, design failures, crossing runs, layout picture |

## Use

The project needs the `signoff` command on PATH, with ngspice, xschem, Magic, KLayout and the IHP SG13G2 PDK under `$PDK_ROOT`. `signoff` is the sign-off tool of the project, and only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

```
make sim      # netlists, layout, Python environment, main figures and the model at the typical corner
make check    # netlists, Python environment, measurement tests
```

`make layout` writes the core layout to `build/layout/lvb_core.gds`. `make signoff` runs the whole sign-off of both configurations, and `.ci/run` runs everything that CI runs. Three targets run outside CI and record their results in the documents: `make crossings` runs the crossing corners, `make datasheet` runs the benches at every corner and draws `doc/plots/` (about 2 min), and `make p1db` runs the transistor-level power sweep at tt (about 45 min on 3 cores). After `make signoff`, `scripts/datasheet_table.py build/signoff/lugvband` prints the datasheet's table.

The IP has no digital logic: HG drives a transistor inverter, so there is no RTL, logic testbench or digital flow.
