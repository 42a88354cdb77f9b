# I/Q datasheet test limits: two corners and a few rows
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
name = "iq_ssb_gain_high"
figure = "iq_conversion.ssb_high_db"
min = 5
unit = "dB"

[[spec]]
name = "iq_power"
figure = "iq_conversion.power_mw"
max = 16
unit = "mW"
corners = ["tt"]
reason = "test"

[[spec]]
name = "iq_image_rejection_high_mismatch"
figure = "iq_conversion.irr_high_db"
min = 30
unit = "dB"
samples = 3

[[spec]]
name = "iq_own"
figure = "iq_conversion.own_db"
min = 1
unit = "dB"
