# Configuration of the figures test
include = "tests/cases/figures_limits.toml"

[[bench]]
name = "settle"
deck = "bench/settle.spice"

[[spec]]
name   = "settle"
figure = "settle.error_mv"
max    = 1
unit   = "mV"
