# corners and one row, for tests/test_datasheet.py
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40
res = "high"
cap = "high"

[[spec]]
name = "gain"
figure = "sparam.gain_min_db"
min = 8
unit = "dB"
about = "differential output over half the source EMF, least value across 3.0 to 5.0 GHz"
