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
   VB1 ─2k─> B1      VB2 ─2k─> B2, VB3 ─2k─> B3    HG ──>│ lvb_bias_dist   │
                                                         └─────────────────┘
```

Each collector coil has a fixed MIM (Ct1 to Ct3) and a resistor (Rs1 to Rs3) across it, so the tanks move little between the modes and the amplifier stays stable at the fast corners. RFOUT has a 1 kohm pull-down to VSS.

The core is drawn as two explicit blocks, the RF row and the bias block, each in its own Magic script. Every stage closes its RF loop on a ground net of its own, and every bench simulates the straps to the coil pins and the ground network that joins the nets.

## Results

Every figure below comes from one `.ci/run` on a clean clone of commit 9f90aa1 with an empty HOME, on 2026-12-23, which took 26 minutes and passed. `lugvband_core` ended with SIGNOFF PASS and `lugvband` with SIGNOFF OPEN, in which only the pending rows fail. Every row is simulated on the extracted core with the split grounds, the drawn straps, the ground network and the lumped coils around it, and the model rows come from the Python model with its parameters taken from those transistors at each corner. "Worst" is the worst value over the five corners, or over 30 mismatch seeds where the row says so.

| Row | Limit | Worst | Margin | Corner | State |
|---|---|---|---|---|---|
| High-gain S21 at 60 GHz | at least 12 dB | 18.45 dB | 6.45 dB | ss_hot | met |
| High-gain NF at 60 GHz | at most 6.5 dB | 5.68 dB | 0.82 dB | ss_hot | met |
| S11, 57 to 64 GHz, both modes | at most -8 dB | -11.00 dB | 3.00 dB | ff_cold, HG | met |
| Low-power S21 at 60 GHz | at least 6 dB | 8.30 dB | 2.30 dB | ss_hot | met |
| Stability factor mu, 1 to 120 GHz, both modes | above 1 | 1.095 | 0.095 | ss_hot | met |
| Start-up (PTAT ratio) | 0.9 to 1.1 | 1.032 | 0.068 | ff_hot | met |
| Start-up at 1.14 V and -20 C | 0.9 to 1.1 | 1.008 | 0.092 | ff_cold | met |
| High-gain supply current | at most 10 mA | 8.03 mA | 1.97 mA | tt | met |
| Low-power supply current | at most 3.5 mA | 2.91 mA | 0.59 mA | tt | met |
| Whole circuit, 60 GHz tone, tt | at least 12 dB | 24.44 dB | 12.44 dB | tt | met |
| Whole circuit, 60 GHz tone | at least 12 dB | 18.41 dB | 6.41 dB | ss_hot | met |
| High-gain S21 over mismatch | at least 12 dB | 23.39 dB | 11.39 dB | tt, 30 seeds | met |
| High-gain NF over mismatch | at most 6.5 dB | 4.05 dB | 2.45 dB | tt, 30 seeds | met |
| S11 over mismatch | at most -8 dB | -12.50 dB | 4.50 dB | tt, 30 seeds | met |
| Start-up over mismatch | 0.9 to 1.1 | 1.049 | 0.051 | tt, 30 seeds | met |
| Model against transistors, S21 at 60 GHz | at most 1 dB | 0.31 dB | 0.69 dB | ff_cold | met |
| S11 stretch | at most -10 dB | -11.00 dB | 1.00 dB | ff_cold, HG | met (stretch row) |
| Input P1dB stretch, on the model | at least -20 dBm | -30.60 dBm | -10.60 dB | ff_hot | missed (stretch row), pending |

The project adds rows of its own, taken in the same run:

| Row | Limit | Worst | Margin | Corner | State |
|---|---|---|---|---|---|
| High-gain supply current over mismatch | at most 10 mA | 8.88 mA | 1.12 mA | tt, 30 seeds | met |
| Low-power supply current over mismatch | at most 3.5 mA | 3.26 mA | 0.24 mA | tt, 30 seeds | met |
| mu over mismatch, both modes | above 1 | 1.102 | 0.102 | tt, 30 seeds | met |
| Low-power S21 over mismatch | at least 6 dB | 6.35 dB | 0.35 dB | ss_hot, 30 seeds | met |
| S11 over mismatch, both modes | at most -8 dB | -9.53 dB | 1.53 dB | ff_cold, 30 seeds | met |
| S22, 57 to 64 GHz, both modes | at most -8 dB | -2.10 dB at 57 GHz | -5.90 dB | ff_cold, LP | missed, pending |
| S22 stretch | at most -10 dB | -2.10 dB | -7.90 dB | ff_cold, LP | missed (stretch row), pending |
| mu with every ground link doubled, both modes | above 1 | -1.148 | -2.148 | ff_cold, LP | missed, pending |
| S11 with every ground link doubled, both modes | at most -8 dB | -11.37 dB | 3.37 dB | ff_cold, HG | met |
| Start-up settling after VDD reaches 95 % | at most 2 us | 0.33 us | 1.67 us | ss_hot | met |
| Q1 and Q3 current recovery after an HG edge | at most 1 us | 0.22 us | 0.78 us | ff_hot | met |
| Lowest and highest PTAT ratio during HG toggles | 0.9 to 1.1 | 0.970 and 1.069 | 0.031 | ff_hot | met |
| Q1's current over 100 ps HG edges, over its settled value | 0.8 to 1.2 | 0.913 and 1.097 | 0.103 | tt | met |
| Supply current with HG open | at most 3.5 mA | 3.95 mA | -0.45 mA | ff_hot | missed, pending |
| Input P1dB on the transistors, stretch | at least -20 dBm | -29.18 dBm | -9.18 dB | ff_hot | missed (stretch row), pending |
| Model against transistors, input P1dB | at most 1 dB | 2.12 dB | -1.12 dB | ss_hot | missed, pending |

The spread of the gain over the corners and mismatch, from the same run:

| Figure | Value |
|---|---|
| High-gain S21 over the five corners | 18.45 dB (ss_hot) to 29.80 dB (ff_cold), a spread of 11.35 dB |
| Low-power S21 over 30 mismatch seeds at ss_hot | 6.35 to 10.64 dB, mean 8.27 dB, sigma 0.78 dB |
| Worst S22 in the band | -2.10 dB at 57 GHz (ff_cold, LP), and -3.14 dB at 57 GHz in high gain (ff_cold) |

Stages 2 and 3 each have a reference of their own, so the low-power S21 at ss_hot over mismatch has a sigma of 0.78 dB, against 1.07 dB with the shared reference (`signoff sim` of the sp bench at ss_hot, 30 seeds, extracted, commit 0b5160e). Its worst seed (8) draws 0.544 and 0.551 mA in Q2 and Q3 against 0.649 mA. The high-gain spread comes from the HBT corner (about 4 dB at each end) and temperature, not from the resistors, and it was not narrowed (design failures, "Gain spread over the corners"). The output is matched near 60 to 64 GHz and not at 57 GHz, and the three attempts at matching it over the band are recorded in `doc/failures.rst` under "Output match over the band". The transistors' input P1dB is -25.78 dBm at tt, -21.79 dBm at ss_cold, -21.76 dBm at ss_hot, -29.09 dBm at ff_cold and -29.18 dBm at ff_hot, and three attempts toward the stretch row are recorded under "Input P1dB toward the stretch row". The model reads 0.56 dB (tt), 2.12 dB (ss_hot) and 1.04 dB (ff_cold) below the transistors. The doubled ground holds mu at tt in both modes and at ff_cold in high gain. At ff_cold in low power it oscillates at 44 GHz, because the cold end of stage 1's tank reaches Le's return through 28 pH. The planted PTAT fault is caught by LVS, the planted transformer fault by `s11` and the copied tank resistor by `model_s21`.

The gain peaks at 57 to 60 GHz in high gain and at 60 to 64 GHz in low power over the corners (the sp bench in the same run).

## Layout

![Layout of lvb_core with its ground joins](doc/lvb_core_layout.png)

The core is 276.5 um wide and 213.5 um high. The RF block (`layout/lvb_rf.tcl`) stands at the top edge, where the coil pins are, with Q1's references beside Q1, QR2 beside Q2 and QR3 between Q2 and Q3. Only VSS taps the substrate: the rings around the rows are ptap and Metal1 on VSS, and the references' emitters and the bias block are on VSS too. Each stage's emitters, ground straps and filter MIM frame are its own ground net on Metal2 (G1 to G3). RFIN lands at the top edge beside E1, and its ground landing GIN is the pad beside it where Le's cold end lands, so the input pad's ground lands with Le's return. RFOUT lands at the right edge with its ground landing GOUT above it and stage 3's landing below it. Each tank MIM and loss resistor lands on a pin of its own (VC1 to VC3) and each filter MIM and resistor on its own strap (VF1 to VF3), so every strap has one landing, and the coil's cold end joins the two pins.

The ground nets are joined in `lvb_joins`, a cell drawn beside the core by the same script (the core's extraction would merge them), and outside the core by planned metal. `build/layout/lvb_ip.gds` holds the core and its joins. Every bench places the ground network of `spice/lvb_ground.spice`, whose links are:

| Link | Between | Geometry | Inductance |
|---|---|---|---|
| GIN_G1 | GIN and G1's pin | planned TopMetal2 pad of Le's cold end, 6.0 by 3.0 um | 1.72 pH |
| G1 | G1's pin and Cd1's frame | drawn Metal2 straps in Q1's right half, 21.6 by 7.5 um | 9.93 pH |
| VSS_G1 | VSS and G1 | drawn join, Metal2, 0.3 by 8.17 um | 0.008 pH |
| G1_G2 | G1 and G2 | drawn join, Metal2, 0.3 by 8.17 um | 0.008 pH |
| G2_G3 | G2 and G3 | drawn join between the Cd frames, Metal5, 3.9 by 2.8 um | 1.24 pH |
| G3OUT | G3 and its landing at the right edge | drawn Metal2 and Metal5 under channel 3, 24.4 by 3.6 um | 14.23 pH |
| G3_GOUT | stage 3's landing and GOUT | planned TopMetal1 bar down the right edge, 13.3 by 10 um | 4.08 pH |

Stage 2's and stage 3's returns through their meshes (G2, 2.36 pH, and G3, 2.54 pH) lie in series with their filter straps in `spice/lvb_straps.spice`. The parameter `gscale` of the benches multiplies every ground link, these two returns included. The straps carry 1.4 to 42.4 pH (the RFIN lead the most), and every value is the exact partial self-inductance of a rectangular bar (C. Hoer and C. Love, "Exact Inductance Equations for Rectangular Conductors With Applications to More Complicated Geometries", equation 20), which holds for the wide, short returns and joins as well as for the long straps. `scripts/straps.py check` holds both files to the lengths and widths that `make layout` records, and with `--gds` to every landing that it finds on a strap in the GDS. A tap that the file does not hold fails it (test case `tests/cases/straps_tank_on_filter_strap.patch`).

`make layout` holds every DC path (1,229 of them) to the kit's current limits with 20 % margin, at the mean plus three sigma of 30 mismatch samples at ff_hot in high gain on the extracted core (`make currents`, table in `doc/currents.rst`, run on the core of commit 1e40eb0), and fails naming any path that falls short. The tightest is C1's left bus on Metal5, 21.4 % above its current. signoff checks none of this, so it is the project's own check.

## Ports

| Port | Direction | Function |
|---|---|---|
| RFIN | input | RF input at the top edge beside E1, 50 ohm, DC blocked on chip |
| GIN | ground | the input pad's ground, where Le's cold end lands |
| RFOUT | output | RF output at the right edge, 50 ohm, DC blocked on chip |
| GOUT | ground | the output pad's ground |
| HG | input | VDD for high gain, 0 V or open for low power |
| VDD | supply | 1.14 to 1.26 V |
| VSS | ground | the supply's ground, substrate and bias |

The core also brings out the coil nets, the tank and filter pins (VC1 to VC3, VF1 to VF3) and the stage grounds (G1 to G3). `lvb_lna` (`spice/lvb_lna.spice`) joins them through the coils and the ground network. The coil values are Lb 100 pH, Le 9 pH, Lc1 72 pH, Lc2 90 pH and Lc3 88 pH.

## Files

| Path | Contents |
|---|---|
| `xschem/` | leaf cells `lvb_input_stage`, `lvb_gain_stage`, `lvb_ptat`, `lvb_bias_dist` |
| `spice/` | `lvb_core` (the drawn core), `lvb_straps` (the drawn straps), `lvb_ground` (the ground network), `lvb_coils` (the straps and coils around the core), `lvb_lna` (the IP as delivered), `lvb_coil`, `lvb_xfmr` |
| `layout/` | Magic Tcl of the RF block, the bias block and the core, their drawing helpers, the current-limit check, the PCell generator and the picture script |
| `benches/` | ngspice decks `sp`, `noise`, `startup`, `tran`, `mode`, `p1db` and `currents`, the crossing corners for `make crossings` and the configuration of `make currents` |
| `model/` | the gain, noise and compression model (`lvb_model.py`) and its corner bench (`bench.py`), which also runs the `p1db` bench's tone levels for the row `model_p1db` |
| `scripts/rfmeas.py` | S-parameter, noise figure and tone measurements for the benches |
| `scripts/straps.py` | strap and ground link inductance from the drawn and planned lengths and widths, and its check of both files against the drawing and its taps |
| `scripts/currents.py` | branch currents of the currents bench and their table over mismatch |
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

`make layout` writes the core layout to `build/layout/lvb_core.gds` and checks its current limits. `make signoff` runs the whole sign-off of both configurations, and `.ci/run` runs everything that CI runs. Three targets run outside CI and record their results in the documents: `make crossings` runs the crossing corners, `make datasheet` runs the benches at every corner, draws `doc/plots/` and copies the DC path table (about 9 min on 3 cores), and `make currents` runs the 30 mismatch samples at ff_hot that the layout is drawn for and writes `doc/currents.rst`. After `make signoff`, `scripts/datasheet_table.py build/signoff/lugvband` prints the datasheet's table.

The IP has no digital logic: HG drives a transistor inverter, so there is no RTL, logic testbench or digital flow.
