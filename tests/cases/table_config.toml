# Datasheet table test configuration
kind = "models"
kit = "ihp-sg13g2"
name = "table_case"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.20
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.14
temp = 85

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.26
temp = -20

[[cell]]
name = "lvb_core"
layout = "build/layout/lvb_core.gds"

[[spec]]
name = "gain"
about = "Gain at 60 GHz"
figure = "sp.gain_db"
min = 10
unit = "dB"
at = { hg = [0, 1] }

[[spec]]
name = "noise"
about = "Noise figure at 60 GHz"
figure = "noise.nf_db"
max = 6
unit = "dB"
at = { hg = 1 }

[[spec]]
name = "ratio"
about = "PTAT ratio"
figure = "startup.ptat_ratio"
min = 0.9
max = 1.1

[[spec]]
name = "gain_mismatch"
about = "Gain over mismatch"
figure = "sp.gain_db"
min = 10
unit = "dB"
at = { hg = 1 }
samples = 3

[[spec]]
name = "noise_mismatch"
about = "Noise figure over mismatch"
figure = "noise.nf_db"
max = 6
unit = "dB"
at = { hg = 1 }
samples = 3

[[spec]]
name = "ratio_mismatch"
about = "PTAT ratio over mismatch"
figure = "startup.ptat_ratio"
min = 0.9
max = 1.1
samples = 3

[[spec]]
name = "model_error"
about = "Model against transistors"
figure = "model.error_db"
max = 1
unit = "dB"
