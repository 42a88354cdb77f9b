# datasheet test limits: two corners and a few rows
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

[[spec]]
name = "cg_high"
figure = "conversion.cg_high_db"
min = five
unit = "dB"

[[spec]]
name = "gain_step"
figure = "conversion.step_db"
min = 6
max = 10
unit = "dB"

[[spec]]
name = "gain_step_mismatch"
figure = "conversion.step_db"
min = 6
max = 10
unit = "dB"
samples = 3

[[spec]]
name = "power"
figure = "conversion.power_mw"
max = 12
unit = "mW"
corners = ["tt"]
reason = "at typical only, as a test"

[[spec]]
name = "iip3_low"
figure = "model.iip3_low_dbm"
min = -5
unit = "dBm"
corners = ["ss_hot"]
reason = "at the slow corner, as a test"

[[spec]]
name = "own_row"
figure = "loop.pm_deg"
min = 45
unit = "deg"
stretch = true
