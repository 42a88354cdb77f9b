# Crossing configuration whose corners come from an included file
include = "tests/cases/crossings_corners.toml"
kind = "models"
kit = "sky130"

[library]
cells = ["upmix_core"]
schematic = "spice/{cell}.spice"

[[bench]]
name = "conversion"
deck = "bench/conversion.spice"

[[bench]]
name = "s11"
deck = "bench/s11.spice"

[[spec]]
name = "plain"
figure = "s11.s11_high_db"
max = -10

[[spec]]
name = "seeds_step"
figure = "conversion.step_db"
unit = "dB"
stretch = true
samples = 3
corners = ["ss_hot_lowrc", "ff_cold_highrc"]

[[spec]]
name = "seeds_cg_high"
figure = "conversion.cg_high_db"
unit = "dB"
stretch = true
samples = 3
corners = ["ss_hot_lowrc"]
