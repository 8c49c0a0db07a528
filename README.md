# LugVband

LugVband is a 57 to 64 GHz low-noise amplifier IP in IHP SG13G2 for the receive front end of a 60 GHz radio. It has three npn13G2 common-emitter stages. The input stage uses base-emitter transformer feedback, so the feedback sets the 50 ohm input and no large emitter coil is needed. A self-biased PTAT generator holds the gm of every stage over temperature, and a static pin (HG) selects high-gain or low-power operation.

```
            VDD ──┬───────────────┬───────────────┬──────────────┐
               RC filter 1     RC filter 2     RC filter 3       │
                  VC1             VC2             VC3      ┌─────┴──────┐
                  Lc1 ‖ Ct1       Lc2             Lc3      │ lvb_ptat   │
RFIN ─Cin─ Lb ─┐  │ C1            │ C2            │ C3     │ ΔVBE/R core│
 25 fF pad   (k=0.7)  ┌─Cc─ B2 ───┤      ┌─Cc─ B3 ─┤       │ + start-up │
               └ B1 ─Q1           Q2     │         Q3─Cout─ RFOUT      │
                  E1 │            │                │       └─────┬──────┘
                  Le (coupled to Lb)                        PBIAS │
                  VSS            VSS              VSS    ┌───────┴─────────┐
   VB1 ─2k─> B1      VB23 ─2k─> B2, B3             HG ──>│ lvb_bias_dist   │
                                                         └─────────────────┘
```

## Results

Every figure below comes from one `.ci/run` on a clean clone of commit 3b5f732, with an empty HOME, on 2026-12-22. The netlist is the schematic (xschem netlists and the core's SPICE, with estimated wire loads). No layout is drawn and no model exists yet. "Worst" is the worst value over the five corners, or over 30 mismatch seeds at tt where the row says so.

| Row | Limit | Worst | Corner | State |
|---|---|---|---|---|
| High-gain S21 at 60 GHz | at least 12 dB | 18.6 dB | ss_hot | met |
| High-gain NF at 60 GHz | at most 6.5 dB | 5.46 dB | ss_hot | met |
| S11, 57 to 64 GHz, both modes | at most -8 dB | -8.16 dB | ff_cold, HG | met |
| Low-power S21 at 60 GHz | at least 6 dB | 6.96 dB | ss_hot | met |
| Stability factor mu, 1 to 120 GHz | above 1 | -1.27 | ff_hot, LP | missed, pending |
| Start-up (PTAT ratio) | 0.9 to 1.1 | 1.032 | ff_hot | met |
| Start-up at 1.14 V and -20 C | 0.9 to 1.1 | 1.008 | ff_cold | met |
| High-gain supply current | at most 10 mA | 7.53 mA | tt | met |
| Low-power supply current | at most 3.5 mA | 2.71 mA | tt | met |
| Whole circuit, 60 GHz tone, tt | at least 12 dB | 23.0 dB | tt | met |
| Whole circuit, 60 GHz tone | at least 12 dB | 14.9 dB | ss_hot | met |
| High-gain S21 over mismatch | at least 12 dB | 23.6 dB | tt, 30 seeds | met |
| High-gain NF over mismatch | at most 6.5 dB | 3.74 dB | tt, 30 seeds | met |
| S11 over mismatch | at most -8 dB | -9.65 dB | tt, 30 seeds | met |
| Start-up over mismatch | 0.9 to 1.1 | 1.070 | tt, 30 seeds | met |
| Model against transistors, S21 | at most 1 dB | not measured | | pending, the model is not built |
| S11 stretch | at most -10 dB | -8.16 dB | ff_cold, HG | missed (stretch row) |
| Input P1dB stretch | at least -20 dBm | not measured | | pending, the model is not built |

The project adds rows of its own, taken in the same run:

| Row | Limit | Worst | Corner | State |
|---|---|---|---|---|
| High-gain supply current over mismatch | at most 10 mA | 8.13 mA | tt, 30 seeds | met |
| Low-power supply current over mismatch | at most 3.5 mA | 2.95 mA | tt, 30 seeds | met |
| Start-up settling after VDD reaches 95 % | at most 2 us | 0.41 us | ss_hot | met |
| Q1 and Q3 current recovery after an HG edge | at most 1 us | 0.33 us | ss_cold | met |
| Lowest PTAT ratio during HG toggles | at least 0.9 | 0.894 | tt | missed, pending |
| Highest PTAT ratio during HG toggles | at most 1.1 | 1.144 | ff_hot | missed, pending |
| Supply current with HG open | at most 3.5 mA | 3.67 mA | ff_hot | missed, pending |

Every open item, with its reason, is in `signoff/pending`. CI prints it.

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
| `spice/` | `lvb_core` (the drawn core), `lvb_lna` (the core with its coils), `lvb_coil`, `lvb_xfmr` |
| `layout/` | Magic Tcl of the drawn core, its PCell generator and its picture script |
| `benches/` | ngspice decks `sp`, `noise`, `startup`, `tran`, `mode` |
| `scripts/rfmeas.py` | S-parameter, noise figure and tone measurements for the benches |
| `signoff/` | sign-off configuration, its locked limits and the pending list |
| `doc/` | design review table and design failures |

## Use

You need the `signoff` command on PATH, with ngspice, xschem and the IHP SG13G2 PDK under `$PDK_ROOT`. Only a last line of `SIGNOFF PASS` from `signoff run` is signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

```
make sim      # netlists, Python environment, main figures at the typical corner
make check    # netlists, Python environment, measurement tests
make layout   # core layout in build/layout/lvb_core.gds
```

`make signoff` runs the whole sign-off, and `.ci/run` runs everything that CI runs.
