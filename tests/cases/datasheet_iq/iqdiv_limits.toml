# I/Q datasheet test limits of the pair on its divider: two corners and two rows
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
name = "iqdiv_ssb_gain_high"
figure = "iqdiv_conversion.ssb_high_db"
min = 5
unit = "dB"

[[spec]]
name = "iqdiv_division_ratio"
figure = "iqdiv_division.ratio"
min = 1.99
max = 2.01
unit = "ratio"
