# A configuration that includes itself
include = "tests/cases/crossings_loop.toml"
kind = "models"
