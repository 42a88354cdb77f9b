# Two seed rows on one figure: a pair's configuration with the four seed rows on bench iqdiv_conversion
include = "signoff/blocks/corners.toml"
kind = "models"

[[spec]]
name = "iq_image_rejection_high"
figure = "iqdiv_conversion.irr_high_db"
min = 30
unit = "dB"
samples = 10

[[spec]]
name = "iq_image_rejection_high_mismatch"
figure = "iqdiv_conversion.irr_high_db"
min = 30
unit = "dB"
samples = 10

[[spec]]
name = "iq_image_rejection_low_mismatch"
figure = "iqdiv_conversion.irr_low_db"
min = 30
unit = "dB"
samples = 10

[[spec]]
name = "iq_carrier_leakage_high"
figure = "iqdiv_conversion.lo_high_dbc"
max = -25
unit = "dBc"
samples = 10

[[spec]]
name = "iq_carrier_leakage_low"
figure = "iqdiv_conversion.lo_low_dbc"
max = -20
unit = "dBc"
samples = 10
