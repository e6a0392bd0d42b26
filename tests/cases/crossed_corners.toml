include = ["signoff/outstep.toml", "tests/cases/crossed.corners.toml"]

# The conversion at the 25 MHz clock alone. The configuration's own conversion bench, run at a
# named corner, also converts at the 50 MHz clock of the 5 MS/s row.
[[bench]]
name = "conversion_25mhz"
command = "python3 benches/conversion.py"
cell = ["loop", "comparator", "lvlshift", "th", "sh2", "opamp", "bias", "boost", "clkgen", "sky130_fd_sc_hd__buf_1"]
minutes = 150
