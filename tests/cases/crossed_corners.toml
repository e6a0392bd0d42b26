include = ["signoff/outstep.toml", "tests/cases/crossed.corners.toml"]
