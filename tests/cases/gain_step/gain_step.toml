# two corners, high gain and two gain steps on the resistance extraction, for tests/test_datasheet.py
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.62
temp = 85
res = "high"
cap = "high"

[[cell]]
name = "lna_core"
layout = "build/layout/lna_core.gds"
parasitics = "rc"

[[spec]]
name = "nf"
figure = "noise.nf_max_db"
max = 5.5
unit = "dB"

[[spec]]
name = "s11"
figure = "sparam.s11_max_db"
max = -7
unit = "dB"

[[spec]]
name = "nf_mismatch"
figure = "noise.nf_max_db"
max = 5.5
unit = "dB"
samples = 2
corners = ["ss_hot"]

[[spec]]
name = "step_6db"
figure = "sparam.step_4g_db"
min = -7
max = -5
unit = "dB"
at = {gain_step = [1]}

[[spec]]
name = "step_12db"
figure = "sparam.step_4g_db"
min = -13
max = -11
unit = "dB"
at = {gain_step = [2]}

[[spec]]
name = "amplitude_imbalance_step"
figure = "sparam.amp_imb_max_db"
max = 0.5
unit = "dB"
at = {gain_step = [1, 2]}

[[spec]]
name = "nf_step_12db"
figure = "noise.nf_max_db"
max = 11.5
unit = "dB"
at = {gain_step = [2]}
