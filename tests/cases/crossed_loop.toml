include = ["signoff/loop.toml", "tests/cases/crossed.corners.toml"]
