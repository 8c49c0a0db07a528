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

Each collector coil has a fixed MIM (Ct1 to Ct3) and a resistor (Rs1 to Rs3) across it, so the tanks move little between the modes and the amplifier stays stable at the fast corners. RFOUT has a 1 kohm pull-down to stage 3's ground. A bypass MIM from each tank's cold end to its own stage's emitter return (Cb1 to GIN beside Le's return, Cb2 and Cb3 to their meshes) closes each stage's RF loop locally, so the amplifier is stable with VSS as the reference or reaching it through a supply pad, with VDD fed through its own pad or decoupled to VSS.

The core is drawn as two explicit blocks, the RF row and the bias block, each in its own Magic script. Every stage closes its RF loop on a ground net of its own, and every bench simulates the straps to the coil pins and the ground network that joins the nets.

## Results

Every figure below comes from one `signoff run signoff/lugvband.toml` of commit 5ef0118 on 2026-12-24, whose circuits, layout, benches and model the present commit keeps; it ended with SIGNOFF OPEN, in which only the pending rows fail, and `signoff run signoff/lugvband_core.toml` of the same commit ended with SIGNOFF PASS. Every row is simulated on the extracted core with the bypasses, the split grounds, the drawn straps, the ground network and the lumped coils around it, and the model rows come from the Python model with its parameters taken from those transistors at each corner. "Worst" is the worst value over the five corners, or over 30 mismatch seeds where the row says so. Every row is taken with VSS at the reference, unless it names the second grounding, and with VDD fed from the reference through 0.5 nH and 0.2 ohm.

| Row | Limit | Worst | Margin | Corner | State |
|---|---|---|---|---|---|
| High-gain S21 at 60 GHz | at least 12 dB | 17.97 dB | 5.97 dB | ss_hot | met |
| High-gain NF at 60 GHz | at most 6.5 dB | 6.04 dB | 0.46 dB | ss_hot | met |
| S11, 57 to 64 GHz, both modes | at most -8 dB | -9.90 dB | 1.90 dB | ff_cold, LP | met |
| Low-power S21 at 60 GHz | at least 6 dB | 7.90 dB | 1.90 dB | ss_hot | met |
| Stability factor mu, 1 to 120 GHz, both modes | above 1 | 1.094 | 0.094 | ff_cold, HG | met |
| Start-up (PTAT ratio) | 0.9 to 1.1 | 1.032 | 0.068 | ff_hot | met |
| Start-up at 1.14 V and -20 C | 0.9 to 1.1 | 1.008 | 0.092 | ff_cold | met |
| High-gain supply current | at most 10 mA | 8.00 mA | 2.00 mA | tt | met |
| Low-power supply current | at most 3.5 mA | 2.88 mA | 0.62 mA | tt | met |
| Whole circuit, 60 GHz tone, tt | at least 12 dB | 24.29 dB | 12.29 dB | tt | met |
| Whole circuit, 60 GHz tone | at least 12 dB | 17.92 dB | 5.92 dB | ss_hot | met |
| High-gain S21 over mismatch | at least 12 dB | 23.48 dB | 11.48 dB | tt, 30 seeds | met |
| High-gain NF over mismatch | at most 6.5 dB | 4.41 dB | 2.09 dB | tt, 30 seeds | met |
| S11 over mismatch | at most -8 dB | -12.61 dB | 4.61 dB | tt, 30 seeds | met |
| Start-up over mismatch | 0.9 to 1.1 | 1.048 | 0.052 | tt, 30 seeds | met |
| Model against transistors, S21 at 60 GHz | at most 1 dB | 0.88 dB | 0.12 dB | ff_hot | met |
| S11 stretch | at most -10 dB | -9.90 dB | -0.10 dB | ff_cold, LP | missed (stretch row), pending |
| Input P1dB stretch, on the model | at least -20 dBm | -30.70 dBm | -10.70 dB | ff_cold | missed (stretch row), pending |

The project adds rows of its own, taken in the same run:

| Row | Limit | Worst | Margin | Corner | State |
|---|---|---|---|---|---|
| High-gain supply current over mismatch | at most 10 mA | 9.33 mA | 0.67 mA | tt, 30 seeds | met |
| Low-power supply current over mismatch | at most 3.5 mA | 3.41 mA | 0.09 mA | tt, 30 seeds | met |
| mu over mismatch, both modes | above 1 | 1.102 | 0.102 | tt, 30 seeds | met |
| mu over mismatch, both modes | above 1 | 1.004 at 51 GHz | 0.004 | ff_cold, HG, 30 seeds | met |
| Low-power S21 over mismatch | at least 6 dB | 6.34 dB | 0.34 dB | ss_hot, 30 seeds | met |
| S11 over mismatch, both modes | at most -8 dB | -8.23 dB | 0.23 dB | ff_cold, HG, 30 seeds | met |
| mu with every ground link doubled, both modes | above 1 | 1.032 | 0.032 | ff_cold, HG | met |
| S11 with every ground link doubled, both modes | at most -8 dB | -12.15 dB | 4.15 dB | ff_cold, LP | met |
| mu with VSS through 500 pH and the ports' grounds at the reference, both modes | above 1 | 1.105 | 0.105 | tt, LP | met |
| The same with every ground link doubled | above 1 | 1.105 | 0.105 | tt, LP | met |
| S22, 57 to 64 GHz, both modes | at most -8 dB | -2.51 dB at 57 GHz | -5.49 dB | ff_cold, LP | missed, pending |
| S22 stretch | at most -10 dB | -2.51 dB | -7.49 dB | ff_cold, LP | missed (stretch row), pending |
| Start-up settling after VDD reaches 95 % | at most 2 us | 0.33 us | 1.67 us | ss_hot | met |
| Q1 and Q3 current recovery after an HG edge | at most 1 us | 0.22 us | 0.78 us | tt | met |
| Lowest and highest PTAT ratio during HG toggles | 0.9 to 1.1 | 0.970 and 1.069 | 0.031 | ff_hot | met |
| Q1's current over 100 ps HG edges, over its settled value | 0.8 to 1.2 | 0.914 and 1.097 | 0.103 | tt | met |
| Supply current with HG open | at most 3.5 mA | 3.90 mA | -0.40 mA | ff_hot | missed, pending |
| Input P1dB on the transistors, stretch | at least -20 dBm | -30.03 dBm | -10.03 dB | ff_hot | missed (stretch row), pending |
| Model against transistors, input P1dB | at most 1 dB | 1.46 dB | -0.46 dB | ss_hot | missed, pending |

The spread of the gain over the corners and mismatch, from the same run:

| Figure | Value |
|---|---|
| High-gain S21 over the five corners | 17.97 dB (ss_hot) to 29.88 dB (ff_cold), a spread of 11.91 dB |
| Low-power S21 over 30 mismatch seeds at ss_hot | 6.34 to 9.59 dB, mean 7.91 dB, sigma 0.74 dB |
| Gain peak | 57.5 to 60.5 GHz in high gain and 59.5 to 63 GHz in low power over the corners |
| Worst S22 in the band | -2.51 dB at 57 GHz (ff_cold, LP), and -2.82 dB at 57 GHz in high gain (ff_cold) |

The tightest margins are these. The low-power supply current over mismatch (3.41 mA) and S11 at ff_cold over mismatch (-8.23 dB) both come from seed 2, which draws 17 % more than nominal in high gain and 19 % more in low power at tt, because the PMOS mirrors and legs run in weak inversion. The same seed has the least mu over mismatch at ff_cold, 1.004 at 51 GHz in high gain, just below the band, where mu is 1.22. The worst low-power S21 over mismatch at ss_hot is seed 20 (6.34 dB). The high-gain NF at ss_hot rose from 5.68 to 6.04 dB with the bypasses, because each collector now couples to its tank pin under the bypass plates (design failures, "Collector and base buses under the bypass plates"). The high-gain spread comes from the HBT corner (about 4 dB at each end) and temperature, not from the resistors, and it was not narrowed (design failures, "Gain spread over the corners"). The output is matched near 60 to 64 GHz and not at 57 GHz: six attempts at matching it over the band are recorded in `doc/failures.rst` under "Output match over the band" and its second round, and the best, -7.53 dB, cost 2.8 dB of high-gain S21 at ss_hot and more low-power current than the current rows over mismatch allow. The transistors' input P1dB is -25.98 dBm at tt, -21.51 dBm at ss_cold, -21.16 dBm at ss_hot, -29.58 dBm at ff_cold and -30.03 dBm at ff_hot, and three attempts toward the stretch row are recorded under "Input P1dB toward the stretch row". The model's input P1dB lies 0.32 dB (tt), 1.46 dB (ss_hot) and 1.12 dB (ff_cold) from the transistors'. The planted PTAT fault is caught by LVS, the planted transformer fault by `s11` (-1.87 dB), the copied tank resistor by `model_s21` (5.14 dB) and the dropped stage 1 bypass by `mu_vss_floating_doubled` (0.980 at ff_cold in high gain).

`make crossings` at commit 3dc5201 (the same circuits and layout, extracted) ran the sp, noise, start-up and mode benches at eight crossings of the corners. Every binding RF row holds there. mu is 1.093 or more, 1.041 or more with every link doubled and 1.078 or more with VSS on a supply pad and every link doubled, and S11 is -9.84 dB at worst. S22 misses at every crossing, and the supply currents, which bind at tt only, reach 10.43 mA and 3.77 mA at ff_hot_lowv (`doc/crossings.rst`).

### Grounding and ground margin

The benches take two groundings through their parameter `ground` (`spice/lvb_reference.spice`). With `ground=0`, VSS is the reference, as a plane under the core is, and the ports' grounds GIN and GOUT reach it through the ground network. With `ground=1`, GIN and GOUT are the reference, as the grounds of the probe or the package's RF lines are, and VSS reaches it through 500 pH, as through a supply pad or a plane joined at one side. In both groundings every bench feeds VDD from the reference through 0.5 nH and 0.2 ohm. Each stage closes its RF loop on its own ground through a bypass MIM from its tank's cold end, so neither grounding carries the RF current of one stage through another's return.

`make ground-margin` runs the sp bench at ff_cold, the corner of most gain, in both modes and both groundings, with every ground link scaled by 1, 1.5, 2, 3, 4 and 5 (commit 5ef0118, extracted):

| Mode | Reference | x1 | x1.5 | x2 | x3 | x4 | x5 |
|---|---|---|---|---|---|---|---|
| low power | VSS | 1.117 | 1.117 | 1.117 | 1.061 | -1.135 | -1.137 |
| low power | GIN and GOUT | 1.117 | 1.117 | 1.115 | 0.952 | -1.121 | -1.118 |
| high gain | VSS | 1.094 | 1.032 | 1.032 | 1.058 | 1.051 | -1.133 |
| high gain | GIN and GOUT | 1.117 | 1.117 | 1.111 | 1.087 | 1.024 | -1.125 |

mu first falls to 1 at three times the drawn links, in low power with the ports' grounds at the reference. That is the amplifier's ground margin: mu holds with every link at twice its drawn value in both groundings (the rows `mu_ground_doubled` and `mu_vss_floating_doubled`), so the links may be off by that much, or your metal outside the core may add that much in series with them, before the amplifier oscillates at ff_cold. The links are listed under Layout. Inductance between a port's ground and the reference was not swept on its own. The runs bracket it: with `ground=1` GIN and GOUT reach the reference through nothing, and with `ground=0` GIN reaches it through 5.6 pH (11.3 pH with the links doubled) and GOUT through the whole network from VSS.

The rows other than mu are taken with VSS at the reference. A check run outside CI took the sp bench in the second grounding at the three corners that the rows `mu_vss_floating` and `mu_vss_floating_doubled` leave out: `signoff sim signoff/lugvband.toml sp --corner C --samples 0 --at hg=0,1 --at ground=1 --at gscale=1,2` at ss_cold, ss_hot and ff_hot on commit e433ee4 (extracted), beside the runs at tt and ff_cold of that commit's CI sign-off. With VSS through 500 pH, mu is 1.095 or more at all five corners in both modes, with the links as drawn and doubled. With the links as drawn, the worst high-gain S21 is 17.49 dB and the worst low-power S21 7.42 dB (both at ss_hot), against 17.97 and 7.90 dB with VSS at the reference, S11 is -9.97 dB at worst (ff_cold, low power), and S22 is -4.16 dB at worst (57 GHz, ff_hot, low power), against -2.51 dB. The noise bench at ss_hot in high gain (the same command with `noise`, `--at hg=1` and `--at ground=0,1`) gave 6.04 dB in both groundings. So the binding S-parameter and noise rows hold in the second grounding too, by this run, while the output match misses in both. The tone, start-up, mode, P1dB and model benches were not run in the second grounding.

Land the three grounds so:

- GIN is the input pad's ground, the TopMetal1 plate at the core's top edge beside RFIN, where Le's cold end and stage 1's bypass land. Join the RF input line's ground to it directly, with less than the 11.3 pH of the runs, and join nothing else to it.
- GOUT is the output pad's ground, at the right edge above RFOUT. Join the RF output line's ground to it directly.
- VSS is the supply's ground, the substrate and the bias. It may be a plane under the core or reach the board through a supply pad. Both are simulated, the pad as 500 pH.
- The ports' grounds and VSS meet off the core, at the board's or the probe's ground. Within the core they meet only through the ground network.
- Bring VDD in through its own supply pad, as the benches do, or decouple it to VSS on chip. VDD held at GIN and GOUT with nothing between them, while VSS reaches them through a pad, fails: mu falls below 1 at ff_cold in high gain.

## Layout

![Layout of lvb_core with its ground joins](doc/lvb_core_layout.png)

The core is 276.5 um wide and 213.5 um high. The RF block (`layout/lvb_rf.tcl`) stands at the top edge, where the coil pins are, with Q1's references beside Q1, QR2 beside Q2 and QR3 between Q2 and Q3. Only VSS taps the substrate: the rings around the rows are ptap and Metal1 on VSS, and the references' emitters and the bias block are on VSS too. Each stage's emitters, ground straps and filter MIM frame are its own ground net on Metal2 (G1 to G3). Over each row lies the bypass of its tank: Cb1 as two MIMs over Q1's halves (18.3 by 18.6 um each, 1.03 pF), Cb2 over Q2 (19.2 by 18.6 um, 0.54 pF) and Cb3 over Q3 (20.4 by 18.6 um, 0.57 pF), each with its bottom plate on its tank's pin (VC1 to VC3) through a Metal5 bar. Under the plates the collector buses run on Metal3 and the base buses on Metal4. Cb1's top plate on TopMetal1 is GIN: RFIN lands at the top edge beside E1, the input pad's ground and Le's cold end land on GIN's pad beside it, and the plate runs down over Q1 to Cd1's frame, where it joins G1. Cb2's and Cb3's top plates (GT2 and GT3) reach down to their filter MIMs' frames and so to their meshes. RFOUT lands at the right edge with its ground landing GOUT above it and stage 3's landing below it. Each tank MIM and loss resistor lands on a pin of its own (VC1 to VC3) and each filter MIM and resistor on its own strap (VF1 to VF3), so every strap has one landing, and the coil's cold end joins the two pins.

The ground nets are joined in `lvb_joins`, a cell drawn beside the core by the same script (the core's extraction would merge them), and outside the core by planned metal. `build/layout/lvb_ip.gds` holds the core and its joins. Every bench places the ground network of `spice/lvb_ground.spice`, whose links are:

| Link | Between | Geometry | Inductance |
|---|---|---|---|
| GIN_G1 | GIN's pad and G1 at Cd1's frame | drawn TopMetal1 plate of Cb1, 18.8 by 16.0 um, joined to G1 by TopVia1 cuts in `lvb_joins` | 5.63 pH |
| VSS_G1 | VSS and G1 | drawn join, Metal2, 0.3 by 8.17 um | 0.008 pH |
| G1_CHANNEL | G1 and the join to G2 | drawn Metal2, Metal3 and Metal5 under channel 1, 21.1 by 3.6 um | 11.31 pH |
| G1_G2 | that join and G2 | drawn join, Metal2, 0.3 by 8.17 um | 0.008 pH |
| G2_CHANNEL | G2 and the join to G3 | drawn Metal2 and Metal5 under channel 2, 23.8 by 3.6 um | 13.77 pH |
| G2_G3 | that join and G3 | drawn join between the Cd frames, Metal5, 3.9 by 2.8 um | 1.24 pH |
| GT2, GT2_MESH | Cb2's top plate and G2 | drawn TopMetal1, 11.25 by 17.0 um, and Metal2 mesh, 11.6 by 22.5 um | 2.46 and 2.36 pH |
| GT3, GT3_MESH | Cb3's top plate and G3 | drawn TopMetal1, 11.25 by 18.1 um, and Metal2 mesh, 11.6 by 19.75 um | 2.38 and 2.54 pH |
| G3OUT | G3 and its landing at the right edge | drawn Metal2 and Metal5 under channel 3, 24.4 by 3.6 um | 14.23 pH |
| G3_GOUT | stage 3's landing and GOUT | planned TopMetal1 bar down the right edge, 13.3 by 10 um | 4.08 pH |

Stage 2's and stage 3's returns through their meshes (G2, 2.36 pH, and G3, 2.54 pH) lie in series with their filter straps in `spice/lvb_straps.spice`. The parameter `gscale` of the benches multiplies every ground link, these two returns included. The straps carry 1.4 to 42.4 pH (the RFIN lead the most), and every value is the exact partial self-inductance of a rectangular bar (C. Hoer and C. Love, "Exact Inductance Equations for Rectangular Conductors With Applications to More Complicated Geometries", equation 20), which holds for the wide, short returns and joins as well as for the long straps. `scripts/straps.py check` holds both files to the lengths and widths that `make layout` records, and with `--gds` to every landing that it finds on a strap in the GDS. A tap that the file does not hold fails it (test case `tests/cases/straps_tank_on_filter_strap.patch`).

`make layout` holds every DC path (1,569 of them) to the kit's current limits with 20 % margin, at the mean plus three sigma of 30 mismatch samples at ff_hot in high gain on the extracted core (`make currents`, table in `doc/currents.rst`, run on the core of commit 5ef0118), and fails naming any path that falls short. The tightest is C1's right bus on Metal3, 20.7 % above its current. signoff checks none of this, so it is the project's own check.

## Ports

| Port | Direction | Function |
|---|---|---|
| RFIN | input | RF input at the top edge beside E1, 50 ohm, DC blocked on chip |
| GIN | ground | the input pad's ground, where Le's cold end and stage 1's bypass land |
| RFOUT | output | RF output at the right edge, 50 ohm, DC blocked on chip |
| GOUT | ground | the output pad's ground |
| HG | input | VDD for high gain, 0 V or open for low power |
| VDD | supply | 1.14 to 1.26 V |
| VSS | ground | the supply's ground, substrate and bias |

The core also brings out the coil nets, the tank and filter pins (VC1 to VC3, VF1 to VF3), the stage grounds (G1 to G3) and the top plates of stage 2's and stage 3's bypasses (GT2 and GT3). `lvb_lna` (`spice/lvb_lna.spice`) joins them through the coils and the ground network. The coil values are Lb 118 pH, Le 8.5 pH, Lc1 64 pH, Lc2 100 pH and Lc3 98 pH, each in series with its strap.

## Files

| Path | Contents |
|---|---|
| `xschem/` | leaf cells `lvb_input_stage`, `lvb_gain_stage`, `lvb_ptat`, `lvb_bias_dist` |
| `spice/` | `lvb_core` (the drawn core), `lvb_straps` (the drawn straps), `lvb_ground` (the ground network), `lvb_reference` (the benches' two groundings), `lvb_coils` (the straps and coils around the core), `lvb_lna` (the IP as delivered), `lvb_coil`, `lvb_xfmr` |
| `layout/` | Magic Tcl of the RF block, the bias block and the core, their drawing helpers, the current-limit check, the PCell generator and the picture script |
| `benches/` | ngspice decks `sp`, `noise`, `startup`, `tran`, `mode`, `p1db` and `currents`, the crossing corners for `make crossings` and the configuration of `make currents` |
| `model/` | the gain, noise and compression model (`lvb_model.py`) and its corner bench (`bench.py`), which also runs the `p1db` bench's tone levels for the row `model_p1db` |
| `scripts/rfmeas.py` | S-parameter, noise figure and tone measurements for the benches |
| `scripts/straps.py` | strap and ground link inductance from the drawn and planned lengths and widths, and its check of both files against the drawing and its taps |
| `scripts/currents.py` | branch currents of the currents bench and their table over mismatch |
| `scripts/p1db.py` | gain of each tone level of the `p1db` bench, its operating-point check, and the input and output P1dB |
| `scripts/plots.py`, `scripts/datasheet_table.py` | datasheet plots and the table of figures over the corners |
| `scripts/crossings_table.py` | collects the crossing runs into one table |
| `scripts/first_look.py` | the figures of `make sim`, each missed row with its pending reason, and its verdict |
| `scripts/ground_margin.py` | the table of `make ground-margin` and the link scale at which mu first falls to 1 |
| `signoff/` | sign-off configurations (`lugvband` for every row, `lugvband_core` for the drawn core), their locked limits and the pending list |
| `tests/` | model, measurement, strap and current-limit tests, their cases, and the planted faults in `tests/faults/` |
| `doc/` | datasheet and its plots, the DC path table, design review, design failures, crossing runs, layout picture |

## Use

The project needs the `signoff` command on PATH, with ngspice, xschem, Magic, KLayout and the IHP SG13G2 PDK under `$PDK_ROOT`. `signoff` is the sign-off tool of the project, and only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list. The Python packages, the KLayout module among them, come from `requirements.txt` into `build/venv`.

```
make sim      # netlists, layout, Python environment, main figures and the model at the typical corner
make check    # netlists, layout, Python environment, measurement and layout tests
```

`make sim` runs every bench at tt in one `signoff sim` call on all of the machine's cores (`SIM_CORES=N` takes fewer), with no mismatch samples, and prints each bench's figures. It names each missed row with its reason from `signoff/pending`, and fails only on a miss that is not on that list or on a run that failed. On a fresh clone with an empty HOME it took 9 min 28 s on 8 cores and about 11 minutes on 3 cores, most of it the `p1db` bench and the model's tone levels (about 7 minutes each), which run side by side. `make layout` writes the core layout to `build/layout/lvb_core.gds` and checks its current limits. `make signoff` runs the whole sign-off of both configurations, and `.ci/run` runs everything that CI runs. Four targets run outside CI and record their results in the documents: `make crossings` runs the crossing corners, `make datasheet` runs the benches at every corner, draws `doc/plots/` and copies the DC path table (about 9 min on 3 cores), `make currents` runs the 30 mismatch samples at ff_hot that the layout is drawn for and writes `doc/currents.rst`, and `make ground-margin` runs the sp bench at ff_cold in both modes and groundings with the ground links scaled by 1 to 5 and writes `build/ground_margin.rst` (the table under Results). After `make signoff`, `scripts/datasheet_table.py build/signoff/lugvband` prints the datasheet's table.

The IP has no digital logic: HG drives a transistor inverter, so there is no RTL, logic testbench or digital flow.
