| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| High-gain S21 at 60 GHz | at least 12 | 24.471 | dB | tt hg=1 | 24.471 | 24.471 | met |
| High-gain noise figure at 60 GHz, from .noise | at most 6.5 | 3.9328 | dB | tt hg=1 | 3.9328 | 3.9328 | met |
| S11 from 57 to 64 GHz, both modes | at most -8 | -14.77 | dB | tt hg=0 | -17.11 | -14.77 | met |
| Low-power S21 at 60 GHz | at least 6 | 12.736 | dB | tt hg=0 | 12.736 | 12.736 | met |
| Stability factor mu from 1 to 120 GHz, both modes | at least 1 | 1.1053 |  | tt hg=0 | 1.1053 | 1.1053 | met |
| Bias start-up: PTAT voltage over VT ln 8 after a supply ramp | at least 0.9, at most 1.1 | 1.0183 |  | tt hg=0 | 1.0183 | 1.0183 | met |
| Bias start-up at 1.14 V and -20 C | at least 0.9, at most 1.1 | 1.0068 |  | tt hg=0 temp=-20 vdd=1.14 | 1.0068 | 1.0068 | met |
| High-gain supply current | at most 10 | 8.0323 | mA | tt hg=1 | 8.0323 | 8.0323 | met |
| Low-power supply current | at most 3.5 | 2.9143 | mA | tt hg=0 | 2.9143 | 2.9143 | met |
| Whole circuit amplifies a 60 GHz tone after power-up, typical corner | at least 12 | 24.44 | dB | tt hg=1 | 24.44 | 24.44 | met |
| Whole circuit amplifies a 60 GHz tone after power-up | at least 12 | 24.44 | dB | tt hg=1 | 24.44 | 24.44 | met |
| Model against transistors, S21 at 60 GHz in high gain | at most 1 | 0.2082 | dB | tt hg=1 | 0.2082 | 0.2082 | met |
| S11 from 57 to 64 GHz, both modes | at most -10 | -14.77 | dB | tt hg=0 | -17.11 | -14.77 | met (stretch) |
| High-gain input P1dB, from the model | at least -20 | -26.335 | dBm | tt hg=1 | -26.335 | -26.335 | missed (stretch) |
| PTAT settles into 0.9 to 1.1 of VT ln 8 after VDD reaches 95 % of its value | at most 2 | 0.25583 | us | tt hg=0 | 0.23418 | 0.25583 | met |
| Q1 and Q3 currents back within 5 % after each HG edge | at most 1 | 0.21619 | us | tt | 0.21619 | 0.21619 | met |
| Lowest PTAT ratio while HG toggles 0, 1, 0 | at least 0.9 | 0.9818 |  | tt | 0.9818 | 0.9818 | met |
| Highest PTAT ratio while HG toggles 0, 1, 0 | at most 1.1 | 1.056 |  | tt | 1.056 | 1.056 | met |
| Q1's lowest current over 100 ps HG edges, over its settled low-power current | at least 0.8 | 0.91734 |  | tt | 0.91734 | 0.91734 | met |
| Q1's highest current over 100 ps HG edges, over its settled high-gain current | at most 1.2 | 1.0973 |  | tt | 1.0973 | 1.0973 | met |
| Supply current with HG left open (low power selected) | at most 3.5 | 2.9143 | mA | tt | 2.9143 | 2.9143 | met |
| High-gain input P1dB on the transistors, from tone levels | at least -20 | -25.775 | dBm | tt hg=1 | -25.775 | -25.775 | missed (stretch) |
| Model against transistors, input P1dB in high gain | at most 1 | 0.5597 | dB | tt compression=1 hg=1 | 0.5597 | 0.5597 | met |
| Stability factor mu from 1 to 120 GHz with every ground link doubled, both modes | at least 1 | 1.1053 |  | tt gscale=2 hg=0 | 1.1053 | 1.1053 | met |
| S11 from 57 to 64 GHz with every ground link doubled, both modes | at most -8 | -13.38 | dB | tt gscale=2 hg=0 | -17.319 | -13.38 | met |
| S22 from 57 to 64 GHz, both modes | at most -8 | -3.0094 | dB | tt hg=0 | -5.6739 | -3.0094 | missed |
| S22 from 57 to 64 GHz, both modes, stretch | at most -10 | -3.0094 | dB | tt hg=0 | -5.6739 | -3.0094 | missed (stretch) |
