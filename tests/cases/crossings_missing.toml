# A configuration whose included file is not there
include = ["tests/cases/crossings_corners.toml", "tests/cases/crossings_absent.toml"]
kind = "models"
